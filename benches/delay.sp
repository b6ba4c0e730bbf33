Guelift lane delay

.include ../ip/gl_lane.sp

.csparam vddl_level={vddl}
.csparam vddh_level={vdd}

* supplies
VH vddh 0 {vdd}
VL vddl 0 {vddl}

* enables from kit buffers, BOOST high on the main lane and low on the reference lane
VEN en_src 0 {vdd}
XEN en en_src vddh 0 sg13g2_buf_1
XBH boost_on en_src vddh 0 sg13g2_buf_1
XBL boost_off 0 vddh 0 sg13g2_buf_1

* inputs through VDDL inverters, one for each lane
VSRC src 0 pulse({vddl} 0 10n 100p 100p 20n 40n)
XDRV in src vddl 0 sg13g2_inv_1
XDRR in_ref src vddl 0 sg13g2_inv_1

* lanes under test
XDUT in en boost_on out vddl vddh 0 gl_lane
XREF in_ref en boost_off out_ref vddl vddh 0 gl_lane

* output loads, a buf_1 input and 20 fF of wire each
XLD loaded out vddh 0 sg13g2_buf_1
XWO out 0 cparasitic c=20f
XLR loaded_ref out_ref vddh 0 sg13g2_buf_1
XWR out_ref 0 cparasitic c=20f

.control
tran 20p 90n

* measure the second pair of edges, after the operating point has been left behind
meas tran t_rise trig v(in) val=$&vddl_level/2 rise=2 targ v(out) val=$&vddh_level/2 rise=2
meas tran t_fall trig v(in) val=$&vddl_level/2 fall=2 targ v(out) val=$&vddh_level/2 fall=2
meas tran t_rise_ref trig v(in_ref) val=$&vddl_level/2 rise=2 targ v(out_ref) val=$&vddh_level/2 rise=2
meas tran t_fall_ref trig v(in_ref) val=$&vddl_level/2 fall=2 targ v(out_ref) val=$&vddh_level/2 fall=2

meas tran ga_peak max v(xdut.ga) from=50n to=70n
meas tran ka_peak max v(xdut.ka) from=50n to=70n

* print the figures
let rise_ns = t_rise*1e9
let fall_ns = t_fall*1e9
let unboosted_rise_ns = t_rise_ref*1e9
let unboosted_fall_ns = t_fall_ref*1e9
let boost_mv = (ga_peak-$&vddl_level)*1e3
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "unboosted_rise_ns = $&unboosted_rise_ns"
echo "unboosted_fall_ns = $&unboosted_fall_ns"
echo "boost_mv = $&boost_mv"

* print the gate at kick onset only where a kick was seen
if ka_peak gt $&vddl_level/2
  meas tran ga_kick find v(xdut.ga) when v(xdut.ka)=$&vddl_level/2 rise=2
  let gate_at_kick_mv = ga_kick*1e3
  echo "gate_at_kick_mv = $&gate_at_kick_mv"
else
  echo "note: no kick on the second rising edge"
end
.endc
.end
