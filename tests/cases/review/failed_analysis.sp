dc sweep whose stop value is not a number

Vgate gate 0 0
Rload gate 0 1k

.control
set num_threads=1
dc Vgate 0 3.3 3.3 1m
.endc

.end
