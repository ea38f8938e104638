.subckt rtwo vdd vss vtune coarse0 coarse1 coarse2 clk_p clk_n clk_div4
xring vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41 l42 l43 l44 l45 l46 l47 l48 l49 l50 l51 l52 l53 l54 l55 l56 l57 l58 l59 l60 l61 l62 l63
+ rtwo_ring
xbuffer vdd vss tap_a tap_b clk_p clk_n clk_div tap_buffer
xdivider vdd vss clk_div clk_div4 divider

* wire load estimates from the tap stage to the buffer and from the buffer to the divider
cw_tap_a tap_a vss 10f
cw_tap_b tap_b vss 10f
cw_clk_div clk_div vss 5f

* supply decoupling, 20 pF of mim
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=10
.ends rtwo
