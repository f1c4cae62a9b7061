synthetic N3 that never falls on a rising output

Va a 0 PWL(0 0 2n 0 2.5n 3.3 7n 3.3 7.5n 0 10n 0)
Vn3 n3 0 3.3
Vn2 n2 0 PWL(0 3.3 3n 3.3 3.33n 0 7.5n 0 7.83n 3.3 10n 3.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 10n
wrdata wave.txt v(a) v(n2) v(n3)
.endc

.end
