* Stage stand-in with known junction levels and kicks

* Step each node above the one before
* Stage 1, found by PREV at vdd, steps by step1 and the others by step. Stage 1's node also drops
* by n_drop at the peak of a triangle 1 T wide at n_at periods, and every later node with it.
.subckt pump_stage PREV NODE NEXT CLK VSS
Bfirst first VSS V = u(0.001 - abs(v(PREV) - {vdd}))
Vkick_n kick_n VSS PWL(0 0 {(n_at - 0.5)/fclk} 0 {n_at/fclk} 1 {(n_at + 0.5)/fclk} 0)
Bnode NODE PREV V = {step} + ({step1} - {step} - {n_drop}*v(kick_n))*v(first)

* Kick the stage whose PREV sits at a_prev or b_prev
* Each kick is a triangle 1 T wide, at a_at or b_at periods, that adds a_gate, a_pw and a_nw (or
* the b_ values) to GATE, PW and NW at its peak.
Bsel_a sel_a VSS V = u(0.05 - abs(v(PREV) - {a_prev}))
Bsel_b sel_b VSS V = u(0.05 - abs(v(PREV) - {b_prev}))
Vkick_a kick_a VSS PWL(0 0 {(a_at - 0.5)/fclk} 0 {a_at/fclk} 1 {(a_at + 0.5)/fclk} 0)
Vkick_b kick_b VSS PWL(0 0 {(b_at - 0.5)/fclk} 0 {b_at/fclk} 1 {(b_at + 0.5)/fclk} 0)

* Kick the stage whose PREV sits at d_prev just outside both windows
* Its triangles peak at 252.5 T, after the start bench's window, and at 1399.5 T, before the open
* bench's steady one.
Bsel_d sel_d VSS V = u(0.05 - abs(v(PREV) - {d_prev}))
Vkick_d kick_d VSS PWL(0 0 {252/fclk} 0 {252.5/fclk} 1 {253/fclk} 0 {1399/fclk} 0 {1399.5/fclk} 1 {1400/fclk} 0)

* Set GATE, PW and NW
* PW sits pw_below under the lower of PREV and NODE, NW nw_above over the higher of NODE and
* NEXT, as the stage's selectors set them.
Bgate GATE VSS V = v(NODE) + {gate_above} + {a_gate}*v(sel_a)*v(kick_a) + {b_gate}*v(sel_b)*v(kick_b)
+ + {d_gate}*v(sel_d)*v(kick_d)
Bpw PW VSS V = min(v(PREV), v(NODE)) - {pw_below} + {a_pw}*v(sel_a)*v(kick_a) + {b_pw}*v(sel_b)*v(kick_b)
+ + {d_pw}*v(sel_d)*v(kick_d)
Bnw NW VSS V = max(v(NODE), v(NEXT)) + {nw_above} + {a_nw}*v(sel_a)*v(kick_a) + {b_nw}*v(sel_b)*v(kick_b)
+ + {d_nw}*v(sel_d)*v(kick_d)
.ends
