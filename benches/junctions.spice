* Well junction diodes

* Model the well junctions with plain diodes
* The kit's parasitic well-diode subcircuits (sky130_fd_pr__model__parasitic__diode_pw2dn, _ps2dn,
* _pd2nw) have the right polarity but no usable forward current below about 0.1 mA in ngspice 45:
* with area in um2 the current moves in steps of 2^-16 A (0 A at 0.5 V), and with area in m2 only
* gmin's current flows (tests/junctions.test.sh). These
* models take the same parameters from continuous/models_diodes.spice, per m2 and per m, so
* instances give area in m2 and pj in m. The capacitances follow the corner through the kit's
* sw_* parameters.

* p-well to deep n-well (anode p-well)
.model pw2dn_plain d level=1 is=1.4693e-5 jsw=7.41e-12 n=1.0791
+ cjo={sw_pw_dnw_cj} m=0.33982 vj=0.58758 cjsw={3.743e-10*sw_func_pw_dnw_cj} mjsw=0.23357 vjsw=0.5348
+ tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ eg=1.17 xti=3.0 tnom=30 bv=16.38 ibv=0.00106

* Substrate to deep n-well (anode substrate)
.model ps2dn_plain d level=1 is=6.1049e-5 jsw=8.1115e-10 n=1.0791
+ cjo={sw_dnw_sub_cj} m=0.49 vj=0.5348 cjsw={8.1664e-10*sw_func_dnw_sub_cj} mjsw=0.20024 vjsw=0.5348
+ tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ eg=1.17 xti=1.0 tnom=30 bv=16.95 ibv=0.00106

* Substrate to n-well (anode substrate)
.model pd2nw_plain d level=1 is=4.21e-6 jsw=4.94e-12 n=1.0791
+ cjo={sw_nw_pw_cj} m=0.4509 vj=0.5348 cjsw={5.822e-10*sw_func_nw_pw_cj} mjsw=0.2433 vjsw=0.5348
+ tlevc=1 cta=0.00165 ctp=0.0008 tpb=0.0022563 tphp=0.00165
+ eg=1.17 xti=5.2 tnom=30 bv=16.848 ibv=0.00106
