* BEGAL loop arithmetic: Tian's loop gain, last 0 dB crossing, margin
* ============================================================================
* loop_margin.inc : control lines, included in benches/stability_loops.sp's
* control section and in tests/cases/loop_known.sp, whose loop has a known
* margin (tests/test_known_answers.py)
* ============================================================================
* In, after one AC run with both injections on (Tian's probe in two
* copies, the loop broken at x between its load and the net drv that
* drives it): tv_a, ti_a, the voltage at x and the current through the
* probe's voltage source, copy a (voltage injection); tv_b, ti_b the same,
* copy b (current injection).
* Out: t, the loop gain (its DC phase 0 for a negative feedback loop);
* speak, the peaking -20 log|1 + t| at its largest (1e9 if not measured);
* ugf, the last 0 dB crossing (-1 if none); phase, t's phase there; margin,
* 180 + phase wrapped into [-180, 180) (only where ugf >= 0). Each measure
* is cleared before it runs: a failed meas keeps -1 and 1e9.
let t = -1/(1-1/(2*(ti_a*tv_b - tv_a*ti_b) + tv_a + ti_b))
let tdb = db(t)
let tph = 180/pi*cph(t)
let sdb = -db(1+t)
let speak = 1e9
meas ac speak max sdb
let ugf = -1
let phase = 1e9
meas ac ugf when tdb=0 cross=last
meas ac phase find tph when tdb=0 cross=last
if phase > 1e8
  let ugf = -1
end
let margin = 180 + phase
let margin = margin - 360*floor((margin + 180)/360)
