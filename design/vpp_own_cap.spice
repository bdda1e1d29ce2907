vpp_own_cap: capacitance of the output diode MO at VPP while it blocks

* Select the corner and temperature
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Hold VPP and node 6 at the top of the band, MO off with its drawn size and junctions
vp vpp 0 dc 5.6 ac 1
v6 n6 0 dc 5.6
xmo n6 n6 vpp 0 sky130_fd_pr__nfet_05v0_nvt W=18 L=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0.00777778 nrs=0.00777778

* Print the capacitance at VPP
.control
set num_threads=1
ac lin 1 1e6 1e6
let c_vpp_ff = -1e15*imag(i(vp))/(2*pi*1e6)
print c_vpp_ff
.endc
.end
