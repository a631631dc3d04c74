Pump net charge at lock, short run
.include header.spice
.include cells.spice

* Supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ipb pbias 0 5u
Xpb pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Drive a pump from the PFD at zero phase error
* The same detector, pumps and edges as in benches/cp.sp, with two measured cycles instead of eight.
Vrun run 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
Vr sr 0 pulse(0 {vdd} 3n 1n 1n 7n 16n)
Rr1 sr ref1 200
Vf sf 0 pulse(0 {vdd} 3n 1n 1n 7n 16n)
Rf1 sf fb1 200
Iu1 vdd icp1 10u
Xpfd1 ref1 fb1 run up1 upb1 dn1 dnb1 vdd vss pfd
Xcp1 up1 upb1 dn1 dnb1 vss vss icp1 pbias vc1 vdd vss cp
Vq1 vc1 vq1 0
Xc1 vq1 vss cap_cmim w=44.6u l=44.6u

* Repeat at 20 uA
Rr2 sr ref2 200
Rf2 sf fb2 200
Iu2 vdd icp2 20u
Xpfd2 ref2 fb2 run up2 upb2 dn2 dnb2 vdd vss pfd
Xcp2 up2 upb2 dn2 dnb2 vss vss icp2 pbias vc2 vdd vss cp
Vq2 vc2 vq2 0
Xc2 vq2 vss cap_cmim w=44.6u l=44.6u
.ic v(vq1)=0.46 v(vq2)=0.46

.control
set noaskquit
option method=trap

* Run 2 cycles of settling and 2 measured cycles
* The pump bench's 2 ps step is kept, because the net charge moves with the step.
tran 2p 67n
echo "progress: transient done"

* Integrate the capacitor current between pulses
let qc1 = integ(i(vq1))
meas tran q1a find qc1 at=34.5n
meas tran q1b find qc1 at=66.5n
let q1 = (q1b - q1a)/2*1e18
echo "net_charge_ac = $&q1"
let qc2 = integ(i(vq2))
meas tran q2a find qc2 at=34.5n
meas tran q2b find qc2 at=66.5n
let q2 = (q2b - q2a)/2*1e18
echo "net_charge_20u_ac = $&q2"

* Time the reset pulse on the flop outputs of the last cycle
let half = 0.5*maximum(v(vdd))
meas tran qu trig v(xpfd1.qup) val=$&half rise=1 td=50.5n targ v(xpfd1.qup) val=$&half fall=1 td=50.5n
meas tran qd trig v(xpfd1.qdn) val=$&half rise=1 td=50.5n targ v(xpfd1.qdn) val=$&half fall=1 td=50.5n
let pulse_up = qu*1e12
let pulse_dn = qd*1e12
echo "reset_pulse_up_ps = $&pulse_up"
echo "reset_pulse_dn_ps = $&pulse_dn"
.endc
.end
