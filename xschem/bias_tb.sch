v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias at tt} 330 -200 0 0 0.5 0.5 {}
T {1.8 V supply, each sink held at 0.9 V through its own ammeter} 330 -160 0 0 0.25 0.25 {}
N 200 -130 200 -100 {lab=VDD}
N 200 -220 200 -190 {lab=vsup}
N 0 -220 200 -220 {lab=vsup}
N 0 -220 0 -30 {lab=vsup}
N 0 30 0 60 {lab=0}
N 200 100 200 130 {lab=0}
N 300 30 420 30 {lab=out4}
N 420 30 420 90 {lab=out4}
N 420 150 420 180 {lab=#net1}
N 420 240 420 260 {lab=0}
N 300 10 540 10 {lab=out3}
N 540 10 540 90 {lab=out3}
N 540 150 540 180 {lab=#net2}
N 540 240 540 260 {lab=0}
N 300 -10 660 -10 {lab=out2}
N 660 -10 660 90 {lab=out2}
N 660 150 660 180 {lab=#net3}
N 660 240 660 260 {lab=0}
N 300 -30 780 -30 {lab=out1}
N 780 -30 780 90 {lab=out1}
N 780 150 780 180 {lab=#net4}
N 780 240 780 260 {lab=0}
C {bias.sym} 200 0 0 0 {name=x1}
C {devices/vsource.sym} 0 0 0 0 {name=Vsup value=1.8 savecurrent=false}
C {devices/ammeter.sym} 200 -160 0 0 {name=Vidd savecurrent=false}
C {devices/gnd.sym} 0 60 0 0 {name=l1 lab=0}
C {devices/gnd.sym} 200 130 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 0 -220 0 0 {name=p1 sig_type=std_logic lab=vsup}
C {devices/lab_pin.sym} 200 -130 0 0 {name=p2 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 420 120 2 0 {name=Vout4 savecurrent=false}
C {devices/vsource.sym} 420 210 0 0 {name=Vhold4 value=0.9 savecurrent=false}
C {devices/gnd.sym} 420 260 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 420 30 0 1 {name=p3 sig_type=std_logic lab=out4}
C {devices/ammeter.sym} 540 120 2 0 {name=Vout3 savecurrent=false}
C {devices/vsource.sym} 540 210 0 0 {name=Vhold3 value=0.9 savecurrent=false}
C {devices/gnd.sym} 540 260 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 540 10 0 1 {name=p4 sig_type=std_logic lab=out3}
C {devices/ammeter.sym} 660 120 2 0 {name=Vout2 savecurrent=false}
C {devices/vsource.sym} 660 210 0 0 {name=Vhold2 value=0.9 savecurrent=false}
C {devices/gnd.sym} 660 260 0 0 {name=l5 lab=0}
C {devices/lab_pin.sym} 660 -10 0 1 {name=p5 sig_type=std_logic lab=out2}
C {devices/ammeter.sym} 780 120 2 0 {name=Vout1 savecurrent=false}
C {devices/vsource.sym} 780 210 0 0 {name=Vhold1 value=0.9 savecurrent=false}
C {devices/gnd.sym} 780 260 0 0 {name=l6 lab=0}
C {devices/lab_pin.sym} 780 -30 0 1 {name=p6 sig_type=std_logic lab=out1}
C {devices/code_shown.sym} -420 -240 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -420 360 0 0 {name=OP only_toplevel=true value="
.temp 27

* The kit's res_xhigh_po model has a second root with s2 far above the rails, where the op
* can end with normal-looking sink currents. The hints start the op near the running state, the
* diode from s2 to VDD shuts that root out, and a run that still leaves the rails is an error.
.nodeset v(x1.nbias)=0.6 v(x1.pbias)=0.7
Dclamp x1.s2 VDD clamp
.model clamp d is=1e-18

.control
op
foreach net nbias pbias vcas iref s2
  let level = v(x1.$net)
  if level gt 2.1 or level lt -0.3
    echo Error: x1.$net left the rails
  end
end
let idd_ua = 1e6 * i(vidd)
let iout1_ua = 1e6 * i(vout1)
let iout2_ua = 1e6 * i(vout2)
let iout3_ua = 1e6 * i(vout3)
let iout4_ua = 1e6 * i(vout4)
echo idd_ua = $&idd_ua
echo iout1_ua = $&iout1_ua
echo iout2_ua = $&iout2_ua
echo iout3_ua = $&iout3_ua
echo iout4_ua = $&iout4_ua
.endc
"}
