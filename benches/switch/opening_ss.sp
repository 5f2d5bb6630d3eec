opening_ss: step left on Cs by switches opening at the ss corner
* ------------------------------------------------------------------------------
* opening_ss.sp: step left on Cs by single devices and a gate opening
* ------------------------------------------------------------------------------
* Each switch opens with a 100 ps ramp at 1 ns onto 1.1047 pF in series with
* 326 ohm, its near side held at the level. Devices of 3 x 4.8 um, ss at 85 C.
.lib cornerMOSlv.lib mos_ss
.temp 85
.param cs=1.1047p rfar=326

vdd vdd 0 1.2
vgn gn 0 pwl(0 1.2 1n 1.2 1.1n 0)
vgp gp 0 pwl(0 0 1n 0 1.1n 1.2)

.subckt nsw near far gn gp vdd
xn near gn far 0 sg13_lv_nmos w=14.4u l=0.13u ng=3
.ends
.subckt psw near far gn gp vdd
xp near gp far vdd sg13_lv_pmos w=14.4u l=0.13u ng=3
.ends
.subckt tgsw near far gn gp vdd
xn near gn far 0 sg13_lv_nmos w=14.4u l=0.13u ng=3
xp near gp far vdd sg13_lv_pmos w=14.4u l=0.13u ng=3
.ends

* one load per switch and level
.subckt load far
c1 far mid {cs}
r1 mid 0 {rfar}
.ends

vl010 l010 0 0.10
vl030 l030 0 0.30
vl060 l060 0 0.60
xn010 l010 fn010 gn gp vdd nsw
xn030 l030 fn030 gn gp vdd nsw
xn060 l060 fn060 gn gp vdd nsw
xp010 l010 fp010 gn gp vdd psw
xp030 l030 fp030 gn gp vdd psw
xp060 l060 fp060 gn gp vdd psw
xt010 l010 ft010 gn gp vdd tgsw
xt030 l030 ft030 gn gp vdd tgsw
xt060 l060 ft060 gn gp vdd tgsw
xln010 fn010 load
xln030 fn030 load
xln060 fn060 load
xlp010 fp010 load
xlp030 fp030 load
xlp060 fp060 load
xlt010 ft010 load
xlt030 ft030 load
xlt060 ft060 load

.control
set num_threads=1
tran 2p 3n 0 2p
let d = v(fn010) - v(xln010.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.n010_mv = $&step"
let d = v(fn030) - v(xln030.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.n030_mv = $&step"
let d = v(fn060) - v(xln060.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.n060_mv = $&step"
let d = v(fp010) - v(xlp010.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.p010_mv = $&step"
let d = v(fp030) - v(xlp030.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.p030_mv = $&step"
let d = v(fp060) - v(xlp060.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.p060_mv = $&step"
let d = v(ft010) - v(xlt010.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.t010_mv = $&step"
let d = v(ft030) - v(xlt030.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.t030_mv = $&step"
let d = v(ft060) - v(xlt060.mid)
meas tran before find d at=0.9n
meas tran after find d at=2.9n
let step = (after - before) * 1e3
echo "opening.t060_mv = $&step"
.endc
.end
