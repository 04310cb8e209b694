v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vc_ha_x1.sym    Symbol of the half adder
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=S dir=out}
B 5 77.5 17.5 82.5 22.5 {name=CO dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A} -55 -27.5 0 0 0.2 0.2 {}
T {B} -55 12.5 0 0 0.2 0.2 {}
T {S} 55 -27.5 0 1 0.2 0.2 {}
T {CO} 55 12.5 0 1 0.2 0.2 {}
T {VDD} 5 -47.5 0 0 0.2 0.2 {}
T {VSS} 5 32.5 0 0 0.2 0.2 {}
T {HA} -15 -10 0 0 0.3 0.3 {}
T {@name} -60 -65 0 0 0.2 0.2 {}
T {@symname} -60 55 0 0 0.2 0.2 {}
