wiring capacitance of one net from its charging current at 1 MHz
.include capacitors.sp

* drive and hold
vdrive {net} 0 dc 0 ac 1
{holds}

.control
set num_threads=1

ac lin 1 1meg 1meg
let cap_ff = imag(-i(vdrive)) / (2 * pi * real(frequency)) * 1e15
print cap_ff
.endc
.end
