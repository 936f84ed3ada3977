capspyk core bench

.include ../ip/capspyk_core.spice
.param wn1=0.15u ln1=0.13u wp1=0.3u lp1=0.13u wn2=0.3u ln2=0.13u wp2=2u lp2=0.25u wn3=0.3u ln3=1u
.param itest=1.5n

vsup vddn_src 0 {vdd}
rsup vddn_src vddn 1
vlog vddl 0 {vddl}

itest vddn mem pwl(0 0 100n 0 110n {itest})
xdut mem ack out outb vddn 0 capspyk_core
cls1 out 0 1f
cls2 outb 0 1f

* stand-in for the level shifter: logistic switch, then rc delay and two kit inverters
bls ackraw 0 v = {vddl}/(1+exp(-(v(out)-{vdd}/2)/0.005))
rls ackraw ackrc 100k
cls ackrc 0 0.5p
xi1 ackb ackrc vddl 0 sg13g2_inv_1
xi2 ack ackb vddl 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
tran 5n 12u
let vh = 0.5*v(vddn)[0]
let lh = 0.5*v(vddl)[0]
meas tran t1 when v(out)=$&vh rise=3
meas tran t2 when v(out)=$&vh rise=8
meas tran tf when v(out)=$&vh fall=3
meas tran ta when v(ack)=$&lh rise=3
let period_ns = (t2-t1)/5*1e9
let high_ns = (tf-t1)*1e9
let ack_ns = (ta-t1)*1e9
echo "period_ns = $&period_ns"
echo "high_ns = $&high_ns"
echo "ack_delay_ns = $&ack_ns"
wrdata core.txt v(mem) v(out) v(outb) v(ack)
.endc
