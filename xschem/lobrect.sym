v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path lobrect.sym]]/../spice/lobrect.spice])"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 80 -70 100 -70 {}
L 4 0 90 0 110 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=rfp dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rfn dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=vout dir=out}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=code0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=code1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=code2 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=code3 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=code4 dir=in}
T {rfp} -75 -77 0 0 0.2 0.2 {}
T {rfn} -75 -57 0 0 0.2 0.2 {}
T {vout} 75 -77 0 1 0.2 0.2 {}
T {vss} -10 70 0 0 0.2 0.2 {}
T {code0} -75 -17 0 0 0.2 0.2 {}
T {code1} -75 3 0 0 0.2 0.2 {}
T {code2} -75 23 0 0 0.2 0.2 {}
T {code3} -75 43 0 0 0.2 0.2 {}
T {code4} -75 63 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.25 0.25 {}
T {@name} 85 -110 0 1 0.2 0.2 {}
