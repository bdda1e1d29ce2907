* Output stand-in with known junction levels, kicks and output

* Step NODE above PREV
.subckt pump_out PREV NODE CLK VPP VSS
Bnode NODE PREV V = {out_step} + {o_node}*v(kick_o) + {p_node}*v(kick_p)

* Kick the output stage's nets at o_at and p_at periods
* Each kick is a triangle 1 T wide that adds the o_ (or p_) values to NODE, GA, X, Y, PW, NW and
* VPP at its peak.
Vkick_o kick_o VSS PWL(0 0 {(o_at - 0.5)/fclk} 0 {o_at/fclk} 1 {(o_at + 0.5)/fclk} 0)
Vkick_p kick_p VSS PWL(0 0 {(p_at - 0.5)/fclk} 0 {p_at/fclk} 1 {(p_at + 0.5)/fclk} 0)

* Set VPP's level
* It sits at 4 V until 1399 T and at 5 V from 1400 T, with a 0.2 V rise at 1450 T, a 30 mV rise
* at 1494 T and a 10 mV dip at 1497 T. Each is a triangle, 2 T wide at 1450 T and 1 T wide later.
Vlevel level VSS PWL(0 4 {1399/fclk} 4 {1400/fclk} 5 {1449/fclk} 5 {1450/fclk} 5.2 {1451/fclk} 5
+ {1493.5/fclk} 5 {1494/fclk} 5.03 {1494.5/fclk} 5 {1496.5/fclk} 5 {1497/fclk} 4.99 {1497.5/fclk} 5 {1500/fclk} 5)

* Pull VPP down by dip_d just outside both windows
* Each dip is a triangle 1 T wide. They peak at 252.5 T and 1399.5 T.
Vdip dip VSS PWL(0 0 {252/fclk} 0 {252.5/fclk} {dip_d} {253/fclk} 0 {1399/fclk} 0 {1399.5/fclk} {dip_d}
+ {1400/fclk} 0)
Bvpp VPP VSS V = v(level) - v(dip) + {o_vpp}*v(kick_o) + {p_vpp}*v(kick_p)

* Set GA and PW from NODE's level without its kicks, and X, Y and NW from VPP's level
* GA sits ga_above over NODE and PW out_pw_below under the lower of PREV and NODE, and X, Y and NW
* sit x_above, y_above and out_nw_above over VPP's level.
Bga GA VSS V = v(PREV) + {out_step + ga_above} + {o_ga}*v(kick_o) + {p_ga}*v(kick_p)
Bpw PW VSS V = min(v(PREV), v(PREV) + {out_step}) - {out_pw_below} + {o_pw}*v(kick_o) + {p_pw}*v(kick_p)
Bx X VSS V = v(level) + {x_above} + {o_x}*v(kick_o) + {p_x}*v(kick_p)
By Y VSS V = v(level) + {y_above} + {o_y}*v(kick_o) + {p_y}*v(kick_p)
Bnw NW VSS V = v(level) + {out_nw_above} + {o_nw}*v(kick_o) + {p_nw}*v(kick_p)
.ends
