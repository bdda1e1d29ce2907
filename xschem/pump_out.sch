v {xschem version=3.4.7 file_version=1.2
* vpp_pump output stage
}
G {}
K {}
V {}
S {}
E {}
T {The output stage of vpp_pump (pump_out): node 6 (NODE) and its two transfers, MS from PREV (node 5) onto NODE and MO from NODE onto VPP. Its sizes are written from design/vpp_pump.params by tool/lib/xschem.tcl (make schematics).} 0 -420 0 0 0.4 0.4 {}
T {MS and MO share the gate GA. MN ties GA to PREV while NODE is high (MS off, MO on), and MP ties it to the boost node X while NODE is low (MS on, MO off).} 0 -380 0 0 0.3 0.3 {}
T {X and Y are boosted through CX from PREV and CY from NODE, and held at VPP when low by the cross-coupled pair MXA and MXB, whose p-well is VPP.} 0 -350 0 0 0.3 0.3 {}
T {MS, MN, the start-up diodes MD and MDO and the selectors MWA and MWB sit in the p-well PW, held at the lower of PREV and NODE. NW (deep n-well and n-well of MP, MO, MWC, MWD) is held at the higher of X and Y.} 0 -320 0 0 0.3 0.3 {}
T {C1 and C2 are the pumping MIM units, top plate (c0) on NODE and bottom plate on CLK.} 0 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -150 0 0 {name=MS
W=4.055
L=0.500
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
ad=1.17595
as=1.17595
pd=8.69
ps=8.69
nrd=0.0345253
nrs=0.0345253}
C {lab_pin.sym} 120 -180 0 1 {name=l1 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=GA}
C {lab_pin.sym} 120 -120 0 1 {name=l3 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 120 -150 0 1 {name=l4 sig_type=std_logic lab=PW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 0 {name=MN
W=8.110
L=0.500
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
ad=2.3519
as=2.3519
pd=16.8
ps=16.8
nrd=0.0172626
nrs=0.0172626}
C {lab_pin.sym} 320 -180 0 1 {name=l5 sig_type=std_logic lab=GA}
C {lab_pin.sym} 280 -150 0 0 {name=l6 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 320 -120 0 1 {name=l7 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 320 -150 0 1 {name=l8 sig_type=std_logic lab=PW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -150 0 0 {name=MP
W=8.110
L=0.500
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
ad=2.3519
as=2.3519
pd=16.8
ps=16.8
nrd=0.0172626
nrs=0.0172626}
C {lab_pin.sym} 520 -180 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -150 0 0 {name=l10 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 520 -120 0 1 {name=l11 sig_type=std_logic lab=GA}
C {lab_pin.sym} 520 -150 0 1 {name=l12 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -150 0 0 {name=MO
W=12.720
L=0.500
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
ad=1.8444
as=3.6888
pd=13.3
ps=26.6
nrd=0.0110063
nrs=0.0110063}
C {lab_pin.sym} 720 -180 0 1 {name=l13 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 680 -150 0 0 {name=l14 sig_type=std_logic lab=GA}
C {lab_pin.sym} 720 -120 0 1 {name=l15 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 720 -150 0 1 {name=l16 sig_type=std_logic lab=NW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -150 0 0 {name=MD
W=8.110
L=0.500
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
ad=2.3519
as=2.3519
pd=16.8
ps=16.8
nrd=0.0172626
nrs=0.0172626}
C {lab_pin.sym} 920 -180 0 1 {name=l17 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 880 -150 0 0 {name=l18 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 920 -120 0 1 {name=l19 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 920 -150 0 1 {name=l20 sig_type=std_logic lab=PW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -150 0 0 {name=MDO
W=8.110
L=0.500
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
ad=2.3519
as=2.3519
pd=16.8
ps=16.8
nrd=0.0172626
nrs=0.0172626}
C {lab_pin.sym} 1120 -180 0 1 {name=l21 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1080 -150 0 0 {name=l22 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1120 -120 0 1 {name=l23 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1120 -150 0 1 {name=l24 sig_type=std_logic lab=PW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -150 0 0 {name=MXA
W=2.000
L=0.500
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.07
nrs=0.07}
C {lab_pin.sym} 1320 -180 0 1 {name=l25 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1280 -150 0 0 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 -120 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l28 sig_type=std_logic lab=VPP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -150 0 0 {name=MXB
W=2.000
L=0.500
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.07
nrs=0.07}
C {lab_pin.sym} 1520 -180 0 1 {name=l29 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1480 -150 0 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 -120 0 1 {name=l31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 -150 0 1 {name=l32 sig_type=std_logic lab=VPP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -150 0 0 {name=MWA
W=1.000
L=0.500
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.14
nrs=0.14}
C {lab_pin.sym} 1720 -180 0 1 {name=l33 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 1680 -150 0 0 {name=l34 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1720 -120 0 1 {name=l35 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1720 -150 0 1 {name=l36 sig_type=std_logic lab=PW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -150 0 0 {name=MWB
W=1.000
L=0.500
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.14
nrs=0.14}
C {lab_pin.sym} 1920 -180 0 1 {name=l37 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1880 -150 0 0 {name=l38 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 1920 -120 0 1 {name=l39 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1920 -150 0 1 {name=l40 sig_type=std_logic lab=PW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -150 0 0 {name=MWC
W=1.000
L=0.500
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.14
nrs=0.14}
C {lab_pin.sym} 2120 -180 0 1 {name=l41 sig_type=std_logic lab=NW}
C {lab_pin.sym} 2080 -150 0 0 {name=l42 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2120 -120 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l44 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -150 0 0 {name=MWD
W=1.000
L=0.500
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.14
nrs=0.14}
C {lab_pin.sym} 2320 -180 0 1 {name=l45 sig_type=std_logic lab=NW}
C {lab_pin.sym} 2280 -150 0 0 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 2320 -120 0 1 {name=l47 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2320 -150 0 1 {name=l48 sig_type=std_logic lab=NW}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -150 0 0 {name=C1
W=26.395
L=26.395
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 2500 -180 0 1 {name=l49 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 2500 -120 0 1 {name=l50 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -150 0 0 {name=C2
W=26.395
L=26.395
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 2600 -180 0 1 {name=l51 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 2600 -120 0 1 {name=l52 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -150 0 0 {name=CX
W=10.540
L=10.540
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 2700 -180 0 1 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 2700 -120 0 1 {name=l54 sig_type=std_logic lab=PREV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -150 0 0 {name=CY
W=10.540
L=10.540
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 2800 -180 0 1 {name=l55 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2800 -120 0 1 {name=l56 sig_type=std_logic lab=NODE}
C {iopin.sym} 100 40 0 0 {name=p_PREV lab=PREV}
C {iopin.sym} 100 80 0 0 {name=p_NODE lab=NODE}
C {ipin.sym} 120 120 0 0 {name=p_CLK lab=CLK}
C {iopin.sym} 100 160 0 0 {name=p_VPP lab=VPP}
C {iopin.sym} 100 200 0 0 {name=p_VSS lab=VSS}
