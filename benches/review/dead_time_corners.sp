dual-path buffer dead time at one corner

* corner, written by the runner (.lib, .param vdd, .temp)
.include corner.inc

.param length=0.45u
.param wn_inv1=1u   wp_inv1=2u
.param wn_inv2=6u   wp_inv2=12u
.param wn_inv3=1u   wp_inv3=2u
.param w_m1=54u w_m2=27u w_m3=24u w_m4=6u w_m5=12u w_m6=12u
.param period=10n edge=0.5n
.csparam supply={vdd}
.csparam squares_n={w_m2/length}
.csparam squares_p={w_m1/length}

Vsupply vdd 0 {vdd}
Vinput a 0 PULSE(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})

* every device is split into the fewest fingers of at most 10 um, the largest
* finger width that the SG13_dev PCells nmosHV and pmosHV accept

* input buffer
XINV1n a_b a 0 0 sg13_hv_nmos w={wn_inv1} l={length} ng=1
XINV1p a_b a vdd vdd sg13_hv_pmos w={wp_inv1} l={length} ng=1
XINV2n n1 a_b 0 0 sg13_hv_nmos w={wn_inv2} l={length} ng=1
XINV2p n1 a_b vdd vdd sg13_hv_pmos w={wp_inv2} l={length} ng=2

* turn-off devices and delayed path
XM3 n2 n1 vdd vdd sg13_hv_pmos w={w_m3} l={length} ng=3
XM6 n3 n1 0 0 sg13_hv_nmos w={w_m6} l={length} ng=2
XINV3n n4 n1 0 0 sg13_hv_nmos w={wn_inv3} l={length} ng=1
XINV3p n4 n1 vdd vdd sg13_hv_pmos w={wp_inv3} l={length} ng=1
XM4 n4 n1 n2 0 sg13_hv_nmos w={w_m4} l={length} ng=1
XM5 n4 n1 n3 vdd sg13_hv_pmos w={w_m5} l={length} ng=2

* output stage
XM1 y n2 vdd vdd sg13_hv_pmos w={w_m1} l={length} ng=6
XM2 y n3 0 0 sg13_hv_nmos w={w_m2} l={length} ng=3
Cload y 0 1p

* threshold probes, copies of M1 and M2 with the drain at the far rail
Vgate gate 0 0
Egate gate_p vdd 0 gate 1
Vdrain_n drain_n 0 {vdd}
Vdrain_p drain_p 0 0
XPROBEn drain_n gate 0 0 sg13_hv_nmos w={w_m2} l={length} ng=3
XPROBEp drain_p gate_p vdd vdd sg13_hv_pmos w={w_m1} l={length} ng=6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* logic at both input levels
dc Vinput 0 $&supply $&supply
wrdata logic.txt v(a) v(n1) v(n2) v(n3) v(n4) v(y)

* constant-current thresholds
dc Vgate 0 $&supply 1m
let per_square_n = -i(Vdrain_n) / squares_n
let per_square_p = i(Vdrain_p) / squares_p
wrdata thresholds.txt per_square_n per_square_p

tran 1p 32n 0 2p
wrdata wave.txt v(a) v(y) v(n1) v(n2) v(n3) v(n4)
.endc

.end
