* Feedback divider, N = 32
.subckt divider tank0 tank1 tank2 tank3 fb iref_d1 iref_d2 iref_twin iref_cc vdd vss

* first stage on tanks 0 and 2, 6.4 to 3.2 GHz
xd1 tank0 tank2 d1_ip d1_in d1_qp d1_qn iref_d1 vdd vss cml_div2

* twin on tanks 1 and 3, so every tank carries the same load
xtwin tank1 tank3 tw_ip tw_in tw_qp tw_qn iref_twin vdd vss cml_div2

* second stage at half scale, 3.2 to 1.6 GHz
xd2 d1_ip d1_in d2_ip d2_in d2_qp d2_qn iref_d2 vdd vss cml_div2_half

* conversion and CMOS division, 1.6 GHz to 200 MHz
xcc d2_ip d2_in clk16 iref_cc vdd vss cml2cmos
xd8 clk16 fb vdd vss tspc_div8

* dummy loads
* Each is a MIM equal to the small-signal input of the stage that the matching
* output drives (17 fF for the second stage, 5 fF for the converter), so the
* I and Q outputs of the first stage and of its twin are loaded alike.
xl1 d1_qp vss cap_cmim w=3.32e-6 l=3.32e-6 m=1
xl2 d1_qn vss cap_cmim w=3.32e-6 l=3.32e-6 m=1
xl3 tw_ip vss cap_cmim w=3.32e-6 l=3.32e-6 m=1
xl4 tw_in vss cap_cmim w=3.32e-6 l=3.32e-6 m=1
xl5 tw_qp vss cap_cmim w=3.32e-6 l=3.32e-6 m=1
xl6 tw_qn vss cap_cmim w=3.32e-6 l=3.32e-6 m=1
xl7 d2_qp vss cap_cmim w=1.9e-6 l=1.9e-6 m=1
xl8 d2_qn vss cap_cmim w=1.9e-6 l=1.9e-6 m=1

* wire loads
cw_d1_ip d1_ip vss 5f
cw_d1_in d1_in vss 5f
cw_d1_qp d1_qp vss 5f
cw_d1_qn d1_qn vss 5f
cw_tw_ip tw_ip vss 5f
cw_tw_in tw_in vss 5f
cw_tw_qp tw_qp vss 5f
cw_tw_qn tw_qn vss 5f
cw_d2_ip d2_ip vss 3f
cw_d2_in d2_in vss 3f
cw_d2_qp d2_qp vss 3f
cw_d2_qn d2_qn vss 3f
cw_clk16 clk16 vss 2f
.ends
