v {xschem version=3.4.7 file_version=1.2
* vpp_pump output stage symbol
* The pins are kept in the cell's port order (PREV NODE CLK VPP VSS).
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -20 40 -20 60 {}
L 4 60 20 80 20 {}
L 4 20 40 20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PREV dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=NODE dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=CLK dir=in}
B 5 77.5 17.5 82.5 22.5 {name=VPP dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -65 0 0 0.3 0.3 {}
T {@name} -40 -5 0 0 0.2 0.2 {}
T {PREV} -55 -26 0 0 0.2 0.2 {}
T {NODE} 55 -26 0 1 0.2 0.2 {}
T {CLK} -26 35 3 0 0.2 0.2 {}
T {VPP} 55 14 0 1 0.2 0.2 {}
T {VSS} 14 35 3 0 0.2 0.2 {}
