* badmeas.sp: deck whose measure lies outside the run
vin in 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 in 0 1k
.tran 1n 20n 0 1n
.control
set num_threads=1
run
meas tran late find v(in) at=50n
echo "pulse.late_v = $&late"
.endc
.end
