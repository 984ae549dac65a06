* Known answer for benches/thd_harmonics.inc: a source of known harmonics
* ============================================================================
* thd_known.sp : run by tests/test_known_answers.py from tests/cases
* ============================================================================
* vout = a1 sin(w t) + a2 cos(2 w t + 0.7) + a3 sin(3 w t - 1.1) + a5 sin(5 w t),
* 100 MHz, on the THD bench's grid (steps of at most 50 ps, five whole
* periods from 20 ns, linearized at 10 ps). The amplitudes come from the
* parameters, so the test sets them; a1 = 0 gives no fundamental.
.param a1 = 0.2 a2 = 0.002 a3 = 0.001 a5 = 0.0005
bout out 0 v = a1*sin(2*pi*100e6*time) + a2*cos(4*pi*100e6*time + 0.7)
+              + a3*sin(6*pi*100e6*time - 1.1) + a5*sin(10*pi*100e6*time)
rout out 0 1k
.control
tran 10p 70n 20n 50p
let vout = v(out)
linearize vout
let w = 2*pi*100e6*time
.include ../../benches/thd_harmonics.inc
echo "h1 = $&h1"
echo "hd3_dbc = $&hd3_dbc"
echo "thd_dbc = $&thd"
.endc
.end
