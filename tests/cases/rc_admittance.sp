RC admittance at 1 kHz

* 2 GOhm in parallel with 50 fF behind a 0 V sense source
Vdrive drive 0 dc 0 ac 1
Vsense drive in 0
R1 in 0 2e9
C1 in 0 50f

.control
set num_threads=1
ac lin 1 1k 1k
write rc_admittance.raw v(in) i(vsense)
set filetype=ascii
write rc_admittance_ascii.raw v(in) i(vsense)
.endc
.end
