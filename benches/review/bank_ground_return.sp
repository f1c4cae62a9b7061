switching bank ground return, eight drivers on one ground pad

* case, written by the runner (.param switching, held, plate)
.include bank_case.inc

.lib cornerMOShv.lib mos_tt
.temp 25

.param vdd=3.3 length=0.45u units=27 wn_unit=0.73u wp_unit=2.19u
.param ramp_start=1n edge=0.5n
.param pad_inductance=1n pad_resistance=0.1

.subckt driver in out vdd gbank
XN out in gbank 0 sg13_hv_nmos w={units*wn_unit} l={length} ng={units}
XP out in vdd vdd sg13_hv_pmos w={units*wp_unit} l={length} ng={units}
.ends

Vsupply vdd 0 {vdd}

* bank ground pad
Lpad gbank pad {pad_inductance}
Rpad pad 0 {pad_resistance}

* load return
* plate 0 is the bank ground (case A), 1 the ideal core ground and 2 a core
* ground behind a pad of its own (case B)
.if (plate == 0)
Vplate plate gbank 0
.elseif (plate == 1)
Vplate plate 0 0
.else
Vplate plate gcore 0
Lcore gcore core_pad {pad_inductance}
Rcore core_pad 0 {pad_resistance}
.endif

* drivers, bodies on the common substrate
* drivers 1 to switching see the ramp, and the rest hold their input at
* held times VDD (held 1 keeps a quiet output low)
Vin1 in1 0 PWL(0 {1 <= switching ? 0 : held*vdd} {ramp_start} {1 <= switching ? 0 : held*vdd} {ramp_start+edge} {1 <= switching ? vdd : held*vdd})
Vin2 in2 0 PWL(0 {2 <= switching ? 0 : held*vdd} {ramp_start} {2 <= switching ? 0 : held*vdd} {ramp_start+edge} {2 <= switching ? vdd : held*vdd})
Vin3 in3 0 PWL(0 {3 <= switching ? 0 : held*vdd} {ramp_start} {3 <= switching ? 0 : held*vdd} {ramp_start+edge} {3 <= switching ? vdd : held*vdd})
Vin4 in4 0 PWL(0 {4 <= switching ? 0 : held*vdd} {ramp_start} {4 <= switching ? 0 : held*vdd} {ramp_start+edge} {4 <= switching ? vdd : held*vdd})
Vin5 in5 0 PWL(0 {5 <= switching ? 0 : held*vdd} {ramp_start} {5 <= switching ? 0 : held*vdd} {ramp_start+edge} {5 <= switching ? vdd : held*vdd})
Vin6 in6 0 PWL(0 {6 <= switching ? 0 : held*vdd} {ramp_start} {6 <= switching ? 0 : held*vdd} {ramp_start+edge} {6 <= switching ? vdd : held*vdd})
Vin7 in7 0 PWL(0 {7 <= switching ? 0 : held*vdd} {ramp_start} {7 <= switching ? 0 : held*vdd} {ramp_start+edge} {7 <= switching ? vdd : held*vdd})
Vin8 in8 0 PWL(0 {8 <= switching ? 0 : held*vdd} {ramp_start} {8 <= switching ? 0 : held*vdd} {ramp_start+edge} {8 <= switching ? vdd : held*vdd})
X1 in1 out1 vdd gbank driver
X2 in2 out2 vdd gbank driver
X3 in3 out3 vdd gbank driver
X4 in4 out4 vdd gbank driver
X5 in5 out5 vdd gbank driver
X6 in6 out6 vdd gbank driver
X7 in7 out7 vdd gbank driver
X8 in8 out8 vdd gbank driver
C1 out1 plate 1p
C2 out2 plate 1p
C3 out3 plate 1p
C4 out4 plate 1p
C5 out5 plate 1p
C6 out6 plate 1p
C7 out7 plate 1p
C8 out8 plate 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 8n 0 1p
wrdata wave.txt v(in1) v(out1) v(gbank) i(Lpad) i(Vplate)
.endc

.end
