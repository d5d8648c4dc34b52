albvga whole circuit from power-up
.option num_threads=1
.include cells/albvga.spice

* order 0 brings VDD up first, order 1 brings everything up together
.param order = 0
.param late = {order > 0.5 ? 0 : 20u}

* supply and references with real edges
VDD vdd 0 pwl(0 0 10u {vdd})
VBIAS vbias 0 pwl(0 0 {late} 0 {late + 10u} {vdd / 2})
VCTRL vctrl 0 pwl(0 0 {late} 0 {late + 10u} {vdd / 2 - 0.35} 150u {vdd / 2 - 0.35}
+ 151u {vdd / 2} 250u {vdd / 2} 251u {vdd / 2 + 0.35})

* IREF from a PMOS mirror, so the pin never rises above VDD while the supply ramps
* L = 8 um holds the copy near 10 uA over the 0.3 V of Vsd between diode and output
IREF_SET pref 0 pwl(0 0 {late} 0 {late + 10u} 10u)
XMREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT iref pref vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* 100 kHz tone through the mixer stand-in
VCM cm 0 pwl(0 0 {late} 0 {late + 10u} 0.35)
VINP inp_s cm sin(0 5m 100k)
VINN inn_s cm sin(0 -5m 100k)
RSP inp_s vinp 1k
RSN inn_s vinn 1k

XDUT vdd 0 iref vbias vctrl vinp vinn voutp voutn albvga
CLP voutp 0 200f
CLN voutn 0 200f

.control
set appendwrite

* run both power-up orders
foreach order 0 1
  alterparam order = $order
  reset
  tran 20n 350u 0 20n uic
  let order = $order
  let step_ends = vector(3)
  let step_ends[0] = 150u
  let step_ends[1] = 250u
  let step_ends[2] = 350u
  write function.raw v(voutp) v(voutn) v(inp_s) v(inn_s) order step_ends
end
.endc
.end
