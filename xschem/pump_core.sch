v {xschem version=3.4.7 file_version=1.2
* vpp_pump pump core
}
G {}
K {}
V {}
S {}
E {}
T {The charge pump of vpp_pump (pump_core): five pump_stage cells x1 to x5, the output stage pump_out x6 and the output capacitor C_out. Its sizes come from design/vpp_pump.params.} 0 -620 0 0 0.4 0.4 {}
T {x1 to x5 pump n1 to n5, the odd stages on PHI1 and the even ones on PHI2, and x6 pumps n6 on PHI2 and feeds VPP. The benches probe n1 to n6 by these names.} 0 -580 0 0 0.3 0.3 {}
T {C_out is cout_units units of cap_mim_m3_1 (CO1, CO2 and so on), each with its top plate (c0) on VPP. As cout_plate gives, each bottom plate is on VDD, or the units form series pairs from VPP through CMID to VSS.} 0 -550 0 0 0.3 0.3 {}
T {tool/lib/xschem.tcl draws the C_out units and their labels from the parameter file (make schematics), so they are not edited by hand.} 0 -520 0 0 0.3 0.3 {}
C {pump_stage.sym} 100 -350 0 0 {name=x1}
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -370 0 1 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 -330 0 1 {name=l3 sig_type=std_logic lab=n2}
C {lab_pin.sym} 80 -290 0 0 {name=l4 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 120 -290 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 400 -350 0 0 {name=x2}
C {lab_pin.sym} 320 -370 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 -370 0 1 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 480 -330 0 1 {name=l8 sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 -290 0 0 {name=l9 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 420 -290 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 700 -350 0 0 {name=x3}
C {lab_pin.sym} 620 -370 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 -370 0 1 {name=l12 sig_type=std_logic lab=n3}
C {lab_pin.sym} 780 -330 0 1 {name=l13 sig_type=std_logic lab=n4}
C {lab_pin.sym} 680 -290 0 0 {name=l14 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 720 -290 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 1000 -350 0 0 {name=x4}
C {lab_pin.sym} 920 -370 0 0 {name=l16 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1080 -370 0 1 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1080 -330 0 1 {name=l18 sig_type=std_logic lab=n5}
C {lab_pin.sym} 980 -290 0 0 {name=l19 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1020 -290 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {pump_stage.sym} 1300 -350 0 0 {name=x5}
C {lab_pin.sym} 1220 -370 0 0 {name=l21 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1380 -370 0 1 {name=l22 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1380 -330 0 1 {name=l23 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1280 -290 0 0 {name=l24 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1320 -290 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {pump_out.sym} 1600 -350 0 0 {name=x6}
C {lab_pin.sym} 1520 -370 0 0 {name=l26 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1680 -370 0 1 {name=l27 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1580 -290 0 0 {name=l28 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1680 -330 0 1 {name=l29 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1620 -290 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p_VDD lab=VDD}
C {ipin.sym} -280 -360 0 0 {name=p_PHI1 lab=PHI1}
C {ipin.sym} -280 -320 0 0 {name=p_PHI2 lab=PHI2}
C {iopin.sym} -300 -280 0 0 {name=p_VPP lab=VPP}
C {iopin.sym} -300 -240 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CO1
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 100 70 0 1 {name=lco1t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 100 130 0 1 {name=lco1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CO2
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 200 70 0 1 {name=lco2t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 200 130 0 1 {name=lco2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CO3
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 300 70 0 1 {name=lco3t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 300 130 0 1 {name=lco3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CO4
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 400 70 0 1 {name=lco4t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 400 130 0 1 {name=lco4b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=CO5
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 500 70 0 1 {name=lco5t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 500 130 0 1 {name=lco5b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CO6
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 600 70 0 1 {name=lco6t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 600 130 0 1 {name=lco6b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CO7
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 700 70 0 1 {name=lco7t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 700 130 0 1 {name=lco7b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CO8
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 800 70 0 1 {name=lco8t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 800 130 0 1 {name=lco8b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CO9
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 900 70 0 1 {name=lco9t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 900 130 0 1 {name=lco9b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CO10
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1000 70 0 1 {name=lco10t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1000 130 0 1 {name=lco10b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=CO11
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1100 70 0 1 {name=lco11t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1100 130 0 1 {name=lco11b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CO12
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1200 70 0 1 {name=lco12t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1200 130 0 1 {name=lco12b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 250 0 0 {name=CO13
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 100 220 0 1 {name=lco13t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 100 280 0 1 {name=lco13b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=CO14
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 200 220 0 1 {name=lco14t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 200 280 0 1 {name=lco14b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=CO15
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 300 220 0 1 {name=lco15t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 300 280 0 1 {name=lco15b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CO16
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 400 220 0 1 {name=lco16t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 400 280 0 1 {name=lco16b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 250 0 0 {name=CO17
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 500 220 0 1 {name=lco17t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 500 280 0 1 {name=lco17b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=CO18
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 600 220 0 1 {name=lco18t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 600 280 0 1 {name=lco18b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=CO19
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 700 220 0 1 {name=lco19t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 700 280 0 1 {name=lco19b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 250 0 0 {name=CO20
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 800 220 0 1 {name=lco20t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 800 280 0 1 {name=lco20b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=CO21
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 900 220 0 1 {name=lco21t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 900 280 0 1 {name=lco21b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 250 0 0 {name=CO22
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1000 220 0 1 {name=lco22t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1000 280 0 1 {name=lco22b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 250 0 0 {name=CO23
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1100 220 0 1 {name=lco23t sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1100 280 0 1 {name=lco23b sig_type=std_logic lab=VDD}
