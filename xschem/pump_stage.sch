v {xschem version=3.4.7 file_version=1.2
* vpp_pump charge-transfer stage
}
G {}
K {}
V {}
S {}
E {}
T {One Wu-Chang dynamic charge-transfer stage (pump_stage), as in "Charge Pump for Embedded Nonvolatile Memory (eNVM) in 0.13 um CMOS Technology", section 2, figure 5. Its sizes are written from design/vpp_pump.params by tool/lib/xschem.tcl (make schematics).} 0 -420 0 0 0.4 0.4 {}
T {MS transfers charge from PREV to NODE. Its p-well PW, inside a deep n-well, is selected to the lower of PREV and NODE by MWA and MWB.} 0 -380 0 0 0.3 0.3 {}
T {MN and MP tie GATE to PREV while NODE is high (MS off) and to NEXT while NODE is low (MS on).} 0 -350 0 0 0.3 0.3 {}
T {The deep n-well, its n-well ring and MP's n-well form NW, selected to the higher of NODE and NEXT by MWC and MWD.} 0 -320 0 0 0.3 0.3 {}
T {MD is the native diode that sets NODE at start-up. C1 and C2 are the two MIM units, each with its top plate (c0) on NODE and its bottom plate on CLK.} 0 -290 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=GATE}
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
C {lab_pin.sym} 320 -180 0 1 {name=l5 sig_type=std_logic lab=GATE}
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
C {lab_pin.sym} 520 -180 0 1 {name=l9 sig_type=std_logic lab=NEXT}
C {lab_pin.sym} 480 -150 0 0 {name=l10 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 520 -120 0 1 {name=l11 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 520 -150 0 1 {name=l12 sig_type=std_logic lab=NW}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 700 -150 0 0 {name=MD
W=4.055
L=1.000
nf=1
mult=1
model=nfet_05v0_nvt
spiceprefix=X
ad=1.17595
as=1.17595
pd=8.69
ps=8.69
nrd=0.0345253
nrs=0.0345253}
C {lab_pin.sym} 720 -180 0 1 {name=l13 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 680 -150 0 0 {name=l14 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 720 -120 0 1 {name=l15 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 720 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=C1
W=26.395
L=26.395
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 900 -180 0 1 {name=l17 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 900 -120 0 1 {name=l18 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -150 0 0 {name=C2
W=26.395
L=26.395
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1000 -180 0 1 {name=l19 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1000 -120 0 1 {name=l20 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -150 0 0 {name=MWA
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
C {lab_pin.sym} 1220 -180 0 1 {name=l21 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 1180 -150 0 0 {name=l22 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1220 -120 0 1 {name=l23 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1220 -150 0 1 {name=l24 sig_type=std_logic lab=PW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -150 0 0 {name=MWB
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
C {lab_pin.sym} 1420 -180 0 1 {name=l25 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1380 -150 0 0 {name=l26 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 1420 -120 0 1 {name=l27 sig_type=std_logic lab=PW}
C {lab_pin.sym} 1420 -150 0 1 {name=l28 sig_type=std_logic lab=PW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -150 0 0 {name=MWC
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
C {lab_pin.sym} 1620 -180 0 1 {name=l29 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1580 -150 0 0 {name=l30 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1620 -120 0 1 {name=l31 sig_type=std_logic lab=NEXT}
C {lab_pin.sym} 1620 -150 0 1 {name=l32 sig_type=std_logic lab=NW}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -150 0 0 {name=MWD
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
C {lab_pin.sym} 1820 -180 0 1 {name=l33 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1780 -150 0 0 {name=l34 sig_type=std_logic lab=NEXT}
C {lab_pin.sym} 1820 -120 0 1 {name=l35 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1820 -150 0 1 {name=l36 sig_type=std_logic lab=NW}
C {iopin.sym} 100 40 0 0 {name=p_PREV lab=PREV}
C {iopin.sym} 100 80 0 0 {name=p_NODE lab=NODE}
C {iopin.sym} 100 120 0 0 {name=p_NEXT lab=NEXT}
C {ipin.sym} 120 160 0 0 {name=p_CLK lab=CLK}
C {iopin.sym} 100 200 0 0 {name=p_VSS lab=VSS}
