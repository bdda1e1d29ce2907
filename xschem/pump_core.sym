v {xschem version=3.4.7 file_version=1.2
* vpp_pump pump core symbol
* The pins are kept in the cell's port order (VDD PHI1 PHI2 VPP VSS).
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
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=PHI1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=PHI2 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=VPP dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -40 -75 0 0 0.3 0.3 {}
T {@name} -40 -15 0 0 0.2 0.2 {}
T {VDD} -55 -36 0 0 0.2 0.2 {}
T {PHI1} -55 -6 0 0 0.2 0.2 {}
T {PHI2} -55 24 0 0 0.2 0.2 {}
T {VPP} 55 -36 0 1 0.2 0.2 {}
T {VSS} -6 45 3 0 0.2 0.2 {}
