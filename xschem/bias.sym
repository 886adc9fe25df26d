v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@out1 @@out2 @@out3 @@out4 @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path bias.sym]]/../build/bias/bias.spice])"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=out1 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=out2 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=out3 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=out4 dir=out}
T {VDD} -12.5 -75 0 0 0.2 0.2 {}
T {VSS} -12.5 62 0 0 0.2 0.2 {}
T {out1} 75 -36 0 1 0.2 0.2 {}
T {out2} 75 -16 0 1 0.2 0.2 {}
T {out3} 75 4 0 1 0.2 0.2 {}
T {out4} 75 24 0 1 0.2 0.2 {}
T {@symname} -72 -50 0 0 0.3 0.3 {}
T {constant-gm bias} -72 -22 0 0 0.18 0.18 {}
T {4 x 5 uA sinks} -72 -4 0 0 0.18 0.18 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {@#0:net_name} 5 -115 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#1:net_name} 5 105 0 0 0.15 0.15 {layer=15 hide=instance}
