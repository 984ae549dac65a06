shifter_cross: logic_shifter delays, static current and device stress
* ============================================================================
* shifter_cross.sp : logic shifter at the VDDL-low, VDDA-high crossing
* ============================================================================
* Crossing: mos_sf (slow N, fast P), VDDL 1.08 V, VDDA 3.6 V, -20 C (the
* temperature comes from the run: a row's at = {temp = -20}).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.6 vddl=1.08
.include ip/logic_shifter.spice
.option method=gear reltol=1e-4

* supplies: the shifter's own, and the driver's apart
vvss  vss  0 0
vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vvdrv vdrv vss {vddl}

* input: 50 ps edges through 100 ohm into a kit buffer on VDDL
vin  in_s vss pwl(0 0 20n 0 20.05n {vddl} 60n {vddl} 60.05n 0)
rin  in_s in_r 100
xdrv in in_r vdrv vss sg13g2_buf_1

xls in out outb vddl vdda vss logic_shifter
* power-down switch gates: 2 pF a side
clo  out  vss 2p
clob outb vss 2p

.save v(in) v(out) v(outb) v(xls.inb) v(xls.x) v(xls.y) v(xls.xb) v(xls.yb)
+     v(vdda) v(vddl) i(vvdda) i(vvddl)
.tran 5p 100n

.control
run
define mx(a, b) ((a gt b)*a + (a le b)*b)
let vl  = v(vddl)[0]
let vh  = v(vdda)[0]
let vhl = 0.5*vl
let vha = 0.5*vh
* a missed edge keeps -1 and is counted
foreach m t_in_r t_in_f t_out_r t_out_f t_ob_f t_ob_r
  let $m = -1
end
meas tran t_in_r  when v(in)=vhl   rise=1
meas tran t_in_f  when v(in)=vhl   fall=1
meas tran t_out_r when v(out)=vha  rise=1
meas tran t_out_f when v(out)=vha  fall=1
meas tran t_ob_f  when v(outb)=vha fall=1
meas tran t_ob_r  when v(outb)=vha rise=1
* levels settled in each state
meas tran out_hi  find v(out)  at=55n
meas tran outb_lo find v(outb) at=55n
meas tran out_lo  find v(out)  at=95n
meas tran outb_hi find v(outb) at=95n
* static current of both supplies, input high then low
meas tran i_hi_a avg i(vvdda) from=45n to=58n
meas tran i_hi_l avg i(vvddl) from=45n to=58n
meas tran i_lo_a avg i(vvdda) from=85n to=98n
meas tran i_lo_l avg i(vvddl) from=85n to=98n

let missing_edges = 0
foreach m t_in_r t_in_f t_out_r t_out_f t_ob_f t_ob_r
  let missing_edges = missing_edges + ($m lt 0)
end
let t_rise_ns   = (t_out_r - t_in_r)*1e9
let t_fall_ns   = (t_out_f - t_in_f)*1e9
let tb_fall_ns  = (t_ob_f - t_in_r)*1e9
let tb_rise_ns  = (t_ob_r - t_in_f)*1e9
let i_hi = abs(i_hi_a) + abs(i_hi_l)
let i_lo = abs(i_lo_a) + abs(i_lo_l)
let i_static_na = 1e9*((i_hi gt i_lo)*i_hi + (i_hi le i_lo)*i_lo)
* wrong levels (beyond 10% of VDDA)
let level_errors = missing_edges + (out_hi lt 0.9*vh) + (outb_lo gt 0.1*vh)
let level_errors = level_errors + (out_lo gt 0.1*vh) + (outb_hi lt 0.9*vh)

* hv device stress: gate and drain nets of each hv device (NMOS sources at
* VSS, PMOS sources at VDDA), worst over the run (switching kicks included)
* and settled in each state
let va    = v(vdda)
let vg_n  = mx(mx(abs(v(in)), abs(v(xls.inb))), mx(abs(v(xls.x)), abs(v(xls.y))))
let vg_n  = mx(vg_n, mx(abs(v(xls.xb)), abs(v(xls.yb))))
let vg_p  = mx(mx(abs(va - v(xls.x)), abs(va - v(xls.y))), mx(abs(va - v(xls.xb)), abs(va - v(xls.yb))))
let vgs_t = mx(vg_n, vg_p)
let vd_n  = mx(mx(abs(v(xls.x)), abs(v(xls.y))), mx(abs(v(xls.xb)), abs(v(xls.yb))))
let vd_n  = mx(vd_n, mx(abs(v(out)), abs(v(outb))))
let vd_p  = mx(mx(abs(va - v(xls.x)), abs(va - v(xls.y))), mx(abs(va - v(xls.xb)), abs(va - v(xls.yb))))
let vd_p  = mx(vd_p, mx(abs(va - v(out)), abs(va - v(outb))))
let vds_t = mx(vd_n, vd_p)
let vgs_max_v = vecmax(vgs_t)
let vds_max_v = vecmax(vds_t)
meas tran vgs_s_hi max vgs_t from=45n to=58n
meas tran vgs_s_lo max vgs_t from=85n to=98n
meas tran vds_s_hi max vds_t from=45n to=58n
meas tran vds_s_lo max vds_t from=85n to=98n
let vgs_static_v = mx(vgs_s_hi, vgs_s_lo)
let vds_static_v = mx(vds_s_hi, vds_s_lo)

echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "tb_fall_ns = $&tb_fall_ns"
echo "tb_rise_ns = $&tb_rise_ns"
echo "i_static_na = $&i_static_na"
echo "vgs_max_v = $&vgs_max_v"
echo "vds_max_v = $&vds_max_v"
echo "vgs_static_v = $&vgs_static_v"
echo "vds_static_v = $&vds_static_v"
echo "missing_edges = $&missing_edges"
echo "level_errors = $&level_errors"
.endc
.end
