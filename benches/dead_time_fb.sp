feedback buffer dead time, 100 MHz with 0.5 ns input edges into 1 pF

* signoff supplies the models, vdd and tehvrow_buf_fb
.param period=10n edge=0.5n
.param length=0.45u w_m1=59.13u w_m2=19.71u
.csparam supply={vdd}
.csparam squares_n={w_m2/length}
.csparam squares_p={w_m1/length}

Vsupply vdd 0 {vdd}
Vinput a 0 PULSE(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
Xdut a y vdd 0 tehvrow_buf_fb
Cload y 0 1p

* threshold probes, copies of M1 and M2 with the drain at the far rail
Vgate gate 0 0
Egate gate_p vdd 0 gate 1
Vdrain_n drain_n 0 {vdd}
Vdrain_p drain_p 0 0
XPROBEn drain_n gate 0 0 sg13_hv_nmos w={w_m2} l={length} ng=27
XPROBEp drain_p gate_p vdd vdd sg13_hv_pmos w={w_m1} l={length} ng=27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* constant-current thresholds, 100 nA per square
dc Vgate 0 $&supply 1m
let per_square_n = -i(Vdrain_n) / squares_n
let per_square_p = i(Vdrain_p) / squares_p
wrdata thresholds.txt per_square_n per_square_p

* the post script measures the third cycle, 20 ns to 30 ns
tran 1p 32n 0 2p
wrdata wave.txt v(a) v(y) v(xdut.n2) v(xdut.n3) v(xdut.f2) v(xdut.f3)
.endc

.end
