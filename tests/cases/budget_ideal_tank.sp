* budget test case: an ideal differential LC tank with a tanh element, kicked at tp
* Its ISF is known: Gamma_dc 0 by symmetry (an odd element, a symmetric tank), and for a near-sinusoid
* Gamma(phi) = cos(phi)/2 against q_max = C_diff V1 for charge into one node (Gamma_rms 0.354).
* budget/tests/test_ideal_tank.py fills the kick sources, the step and the length from the noise bench.

* 1.65 pF differential with 1.5 nH: 3.2 GHz
L1 tp tn 1.5n
C1 tp 0 3.3p
C2 tn 0 3.3p
* Q = 10 at 3.2 GHz
R1 tp tn 300
* common mode to ground, 66 times the tank's loss
R2 tp 0 10k
R3 tn 0 10k
* gm 6.7 mS: excess gain 2; 2.4 mA limit: about 0.9 V differential, the core's swing, so that the kicks are as small
B1 tp tn I = -2.4m * tanh(V(tp, tn) / 0.36)
Ik 0 tp pwl(@REFERENCE@)
.ic v(tp) = 0.05 v(tn) = -0.05
.option method=trap

.control
set num_threads=1
tran @STEP@ @LENGTH@ 0 @STEP@ uic
wrdata @FOLDER@/reference.txt v(tp, tn)
alter @ik[pwl] = [ @KICKED@ ]
destroy all
tran @STEP@ @LENGTH@ 0 @STEP@ uic
wrdata @FOLDER@/kicked.txt v(tp, tn)
quit
.endc
.end
