Tekmel control node, leakage and capacitance in the idle core
* The core rests with the reference high, run and pre low and every pump switch
* open. A DC sweep of vc gives the leakage, and a small-signal run at the
* window centre gives the capacitance on vc. model_node.inc holds the supply,
* the band, the sweep and the centre, written by python3 -m tekmel.model_bench.
.include header.spice
.include cells.spice
.include model_node.inc
.option noopiter

vsupply vdd 0 {vdd}
vsource ref 0 {vdd}
vvc vc 0 dc {vc_centre} ac 1
xcore ref fclk fmon pre run track fclk_en trim1 trim0 gcal gain3 gain2 gain1 gain0 bias_en
+ vc_high vc_low vc vdd 0 tekmel_core
cnear fclk 0 1p
rspine fclk far 50
cfar far 0 1p
cmon fmon 0 5f
chigh vc_high 0 5f
clow vc_low 0 5f

.control
dc vvc 0 $&vdd_v $&vc_step
print i(vvc) > leak.txt
alter vvc dc = $&vc_centre_v
ac lin 1 $&ac_hz $&ac_hz
let loop_cap = -imag(i(vvc))/(2*pi*ac_hz)
echo "loop_cap = $&loop_cap"
rusage time
.endc
.end
