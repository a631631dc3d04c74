* PFD, behavioural view

.subckt pfd ref fb run up upb dn dnb vdd vss
ain [ref fb run] [refd fbd rund] pfd_adc
aone one pfd_one
arunb rund runb pfd_inv

* Arm on the first reference edge after run
aarm rund refd null runb armq armqb pfd_ff

* Tri-state core with 150 ps reset
aup one refd null rst upq upqb pfd_ff
adn one fbd null rst dnq dnqb pfd_ff
aboth [upq dnq] both pfd_and
arst [both armqb] rst pfd_or
aout [upq upqb dnq dnqb] [up upb dn dnb] pfd_dac

.model pfd_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model pfd_one d_pullup(load=0)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model pfd_and d_and(rise_delay=150p fall_delay=20p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.ends pfd
