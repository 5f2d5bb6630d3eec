* silent.sp: deck that runs but prints no figure
vin in 0 1.0
r1 in 0 1k
.control
set num_threads=1
op
.endc
.end
