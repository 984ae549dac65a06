* BEGAL model bench: AGC integrator, start value and hold node
* ============================================================================
* agc_loop_block.sp : vci current against error and vci, vci's capacitance
* ============================================================================
* The AGC loop in AGC mode, its error inputs at the CM that
* detector_block.sp found (err_cm) and vci held by a source. With ACQ high:
* the current into vci against the error at mid-window (agc_gm.txt), against
* vci at either error limit (agc_range.txt), and vci's capacitance at 1 MHz.
* With AGC_START high as well: the current against vci with no error
* (agc_start.txt), whose difference from the ACQ-only sweep is the start
* path's. Run by model/model_bench.py in the sign-off run folder.

.include header.spice
.include cells.spice
.include params.inc

vdda   vdda  0  {vdd}

iref   0     iref  100u
rref   iref  0     1meg
vpd    pd    0     0
vpdb   pdb   0     {vdd}
xbias  iref vbn vbp vbt vref pd pdb vdda 0  bias

* error: err_p - err_n = v(diff) about err_cm
vdiff  diff  0     dc 0
vecm   ecm   0     {err_cm}
ep     errp  ecm   diff 0  0.5
en     ecm   errn  diff 0  0.5

* vci held; the window's ends and error limit, read back in the control section
vvci   vci   0     dc {(vc_min + vc_max)/2} ac 0
vwmin  wmin  0     {vc_min}
vwmax  wmax  0     {vc_max}
vwerr  werr  0     {err_limit}
rwmin  wmin  0     1meg
rwmax  wmax  0     1meg
rwerr  werr  0     1meg

* controls: AGC mode, ACQ; VC pin isolated
vmode  modeh 0     {vdd}
vmodeb modeb 0     0
vstart starth 0    0
vacq   acqh  0     {vdd}
vvcpin vc    0     {vc_max}

xagc   errp errn vci vc modeh modeb starth acqh pd vbn vbp vdda 0  agc_loop

.control
shell rm -f agc_gm.txt agc_range.txt agc_range_down.txt agc_acq.txt agc_start.txt
op
let supply = v(vdda)
set supply = $&supply
let lo = v(wmin) - 0.3
let hi = v(wmax) + 0.3
let elim = v(werr)
set lo = $&lo
set hi = $&hi
set elim = $&elim
let nelim = -v(werr)
set nelim = $&nelim

* current into vci against the error
dc vdiff $nelim $elim 0.001
let i_vci = i(vvci)
wrdata agc_gm.txt i_vci
destroy

* capacitance of vci at 1 MHz, no error
alter @vvci[acmag] = 1
ac lin 1 1e6 1e6
let c_vci = imag(-i(vvci)/v(vci))/(2*pi*1e6)
print c_vci
destroy
alter @vvci[acmag] = 0

* range: current against vci at either error limit, then with none
alter vdiff dc = $elim
dc vvci $lo $hi 0.005
let i_up = i(vvci)
wrdata agc_range.txt i_up
destroy
alter vdiff dc = $nelim
dc vvci $lo $hi 0.005
let i_down = i(vvci)
wrdata agc_range_down.txt i_down
destroy
alter vdiff dc = 0
dc vvci $lo $hi 0.005
let i_acq = i(vvci)
wrdata agc_acq.txt i_acq
destroy

* AGC_START: the start path added
alter vstart dc = $supply
dc vvci $lo $hi 0.005
let i_start = i(vvci)
wrdata agc_start.txt i_start
.endc
.end
