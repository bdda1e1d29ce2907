v {xschem version=3.4.7 file_version=1.2
* vpp_pump output stage
}
G {}
K {}
V {}
S {}
E {}
T {The output stage of vpp_pump (pump_out), with the last pumped node and the output diode to VPP. Its sizes are written from design/vpp_pump.params by tool/lib/xschem.tcl (make schematics).} 0 -420 0 0 0.4 0.4 {}
T {MD is a native diode from PREV (node 5) onto NODE (node 6).} 0 -380 0 0 0.3 0.3 {}
T {MO is a native diode from NODE onto VPP, the pump's output. Both bodies are on VSS.} 0 -350 0 0 0.3 0.3 {}
T {C is the MIM capacitor, with its top plate (c0) on NODE and its bottom plate on CLK, this node's phase.} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 -150 0 0 {name=MD
W=18.000
L=1.000
nf=1
mult=1
model=nfet_05v0_nvt
spiceprefix=X
ad=5.22
as=5.22
pd=36.58
ps=36.58
nrd=0.00777778
nrs=0.00777778}
C {lab_pin.sym} 120 -180 0 1 {name=l1 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 80 -150 0 0 {name=l2 sig_type=std_logic lab=PREV}
C {lab_pin.sym} 120 -120 0 1 {name=l3 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 120 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 300 -150 0 0 {name=MO
W=18.000
L=1.000
nf=1
mult=1
model=nfet_05v0_nvt
spiceprefix=X
ad=5.22
as=5.22
pd=36.58
ps=36.58
nrd=0.00777778
nrs=0.00777778}
C {lab_pin.sym} 320 -180 0 1 {name=l5 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 280 -150 0 0 {name=l6 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 320 -120 0 1 {name=l7 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 320 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -150 0 0 {name=C
W=30.000
L=30.000
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 500 -180 0 1 {name=l9 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 500 -120 0 1 {name=l10 sig_type=std_logic lab=CLK}
C {iopin.sym} 100 40 0 0 {name=p_PREV lab=PREV}
C {iopin.sym} 100 80 0 0 {name=p_NODE lab=NODE}
C {ipin.sym} 120 120 0 0 {name=p_CLK lab=CLK}
C {iopin.sym} 100 160 0 0 {name=p_VPP lab=VPP}
C {iopin.sym} 100 200 0 0 {name=p_VSS lab=VSS}
