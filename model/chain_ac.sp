* BEGAL model bench: the transistor chain's response at VC_MAX
* ============================================================================
* chain_ac.sp : whole IP, AC in hold at VC_MAX, 1 MHz to 5 GHz
* ============================================================================
* benches/bandwidth.sp's circuit and sweep, with the top's wiring taken from
* ip/begal.spice. Run by model/model_bench.py in the sign-off run folder.

.include header.spice
.include cells.spice
.include begal_top.spice
.include params.inc
.include stdcell.inc
.include benches/harness.inc
.include benches/hold.inc

* 100 ohm differential source at 1.4 V CM, 1 V differential for AC
vsp    srcp  0  dc 1.4 ac 0.5
vsn    srcn  0  dc 1.4 ac -0.5
rsp    srcp  inp  50
rsn    srcn  inn  50

.control
shell rm -f chain_ac.txt
ac dec 50 1e6 5e9
let gdb = db(v(loadp) - v(loadn))
wrdata chain_ac.txt gdb
.endc
.end
