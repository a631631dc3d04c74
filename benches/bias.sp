Tekmel bias bench
.include header.spice
.include cells.spice

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* enable from logic behind 200 ohm
VEN en_src 0 pulse(0 {vdd} 100n 100p 100p 1.4u 10u)
REN en_src bias_en 200

XBIAS bias_en nbias pbias vddb vss bias

* consumer gate load
CNL nbias vss 0.5p
CPL pbias vdd 0.5p

* measure mirrors at 0.6 V drain
VMN mn_d 0 0.6
XMN mn_d nbias vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
VMP mp_d 0 {vdd-0.6}
XMP mp_d pbias vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
tran 0.2n 2u
echo "bias bench transient done"
let in = -i(vmn)
let ip = i(vmp)
let ibias = -i(vddb)

* final values just before the disable
meas tran in_fin avg in from=1.40u to=1.45u
meas tran ip_fin avg ip from=1.40u to=1.45u
meas tran ibias_on avg ibias from=1.40u to=1.45u
let i_n_ua = in_fin*1e6
let i_p_ua = ip_fin*1e6
let i_bias_on_ua = ibias_on*1e6
echo "i_n_ua = $&i_n_ua"
echo "i_p_ua = $&i_p_ua"
echo "i_bias_on_ua = $&i_bias_on_ua"

* settling to 1 % of final, from bias_en at half supply
meas tran t_en when v(bias_en)=0.6 rise=1
let window = time lt 1.45e-6
let errn = abs(in/in_fin - 1)*window
let errp = abs(ip/ip_fin - 1)*window
meas tran t_n when errn=0.01 fall=last
meas tran t_p when errp=0.01 fall=last
let settle_ns = (max(t_n, t_p) - t_en)*1e9
echo "settle_ns = $&settle_ns"

* off-state before the enable and after the disable
meas tran in_off0 avg in from=50n to=90n
meas tran ip_off0 avg ip from=50n to=90n
meas tran ib_off0 avg ibias from=50n to=90n
meas tran in_off1 avg in from=1.9u to=2u
meas tran ip_off1 avg ip from=1.9u to=2u
meas tran ib_off1 avg ibias from=1.9u to=2u
meas tran vn_off1 find v(nbias) at=2u
meas tran vp_off1 find v(pbias) at=2u
let i_n_off_na = max(abs(in_off0), abs(in_off1))*1e9
let i_p_off_na = max(abs(ip_off0), abs(ip_off1))*1e9
let i_bias_off_na = max(abs(ib_off0), abs(ib_off1))*1e9
let vdd_minus_pbias_off_mv = (v(vdd)[0] - vp_off1)*1e3
let nbias_off_mv = vn_off1*1e3
echo "i_n_off_na = $&i_n_off_na"
echo "i_p_off_na = $&i_p_off_na"
echo "i_bias_off_na = $&i_bias_off_na"
echo "nbias_off_mv = $&nbias_off_mv"
echo "vdd_minus_pbias_off_mv = $&vdd_minus_pbias_off_mv"
.endc
.end
