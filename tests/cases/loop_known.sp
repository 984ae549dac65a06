* Known answer for benches/loop_margin.inc: a two-pole loop of known margin
* ============================================================================
* loop_known.sp : run by tests/test_known_answers.py from tests/cases
* ============================================================================
* Forward path from x to drv, unloaded: -fb a0 v(x) / ((1 + s/2 pi p1)(1 + s/2 pi p2)),
* two RC poles behind transconductors and a voltage buffer with 100 ohm out,
* so the loop broken between drv and its load x (1 k) has the gain
* (a0/1.1)/((1 + jf/p1)(1 + jf/p2)), negative feedback for fb = 1. Two
* copies carry Tian's probe as the stability bench's do: copy a the voltage
* injection, copy b the current.
.param a0 = 1000 p1 = 1e3 p2 = 1.5e6 fb = 1

.subckt path x drv
g1   n1  0   x   0   {fb*1e-3}
r1   n1  0   {a0/1e-3}
c1   n1  0   {1e-3/(6.283185307*p1*a0)}
g2   0   n2  n1  0   1m
r2   n2  0   1k
c2   n2  0   {1/(6.283185307*p2*1000)}
e3   d0  0   n2  0   1
ro   d0  drv 100
.ends path

xa   x_a drv_a  path
va   x_a drv_a  dc 0 ac 0
ia   0   x_a    dc 0 ac 0
rxa  x_a 0      1k

xb   x_b drv_b  path
vb   x_b drv_b  dc 0 ac 0
ib   0   x_b    dc 0 ac 0
rxb  x_b 0      1k

.control
alter va ac = 1
alter ib ac = 1
ac dec 50 1 1e9
let ti_a = i(va)
let tv_b = v(x_b)
let tv_a = v(x_a)
let ti_b = i(vb)
.include ../../benches/loop_margin.inc
if ugf < 0
  echo "loop_known: no 0 dB crossing"
  quit 1
end
echo "ugf_hz = $&ugf"
echo "margin_deg = $&margin"
echo "peak_db = $&speak"
.endc
.end
