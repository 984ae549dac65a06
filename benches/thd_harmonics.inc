* BEGAL THD arithmetic: harmonics by projection over whole periods
* ============================================================================
* thd_harmonics.inc : control lines, included in benches/thd.sp's control
* section and in tests/cases/thd_known.sp, whose source has a known HD2
* and HD3 (tests/test_known_answers.py)
* ============================================================================
* In:  vout, linearized on a uniform grid over a whole number of periods;
*      w = 2 pi f time on the same grid.
* Out: h1, the fundamental's amplitude; hd3_dbc, the third harmonic
*      against it; thd, harmonics 2 to 9 against it, in dB. Each
*      harmonic n is 2 mean(vout cos(n w)) and 2 mean(vout sin(n w)),
*      exact for a whole number of periods.
let c1 = 2*mean(vout*cos(w))
let s1 = 2*mean(vout*sin(w))
let h1 = sqrt(c1^2 + s1^2)
let h = 0
let n = 2
repeat 8
  let cn = 2*mean(vout*cos(n*w))
  let sn = 2*mean(vout*sin(n*w))
  let h = h + cn^2 + sn^2
  let n = n + 1
end
let c3 = 2*mean(vout*cos(3*w))
let s3 = 2*mean(vout*sin(3*w))
let hd3_dbc = 20*log10(sqrt(c3^2 + s3^2)/h1)
let thd = 20*log10(sqrt(h)/h1)
