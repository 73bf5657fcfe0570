* Quadrature clock PLL, analog top
* Band code, the bias and oscillator enables and the comparator and lock-sampler outputs go to the controller.
.subckt quadclock ref_in clk0_p clk0_n clk90_p clk90_n clk_ctl clk_fbd band0 band1 band2 band3
+ bias_en en vt_lo vt_mid vt_hi lock_smp vdd vss

* detector, pump and filter
xpfd ref_in fb up upb dn dnb lock_smp vdd vss pfd
xcp up upb dn dnb cp_out iref_cp vdd vss cp
xlf cp_out vtune vss lf

* oscillator
xvco tank0 tank1 tank2 tank3 vtune band0 band1 band2 band3 vvar vring vbn vtail vdd vss qvco

* feedback divider and its twin on tanks 1 and 3
xdiv tank0 tank1 tank2 tank3 fb iref_d1 iref_d2 iref_twin iref_cc vdd vss divider

* output buffers
xbuf0 tank0 tank2 clk0_p clk0_n iref_b0 vdd vss cml_buffer
xbuf90 tank1 tank3 clk90_p clk90_n iref_b1 vdd vss cml_buffer

* tuning window
xwin vtune clk_ctl ref_lo ref_mid ref_hi vt_lo vt_mid vt_hi vdd vss vtune_window

* controller clock and lock-detector clock
xdivref ref_in clk_ctl vdd vss tspc_div2
xdivfb fb clk_fbd vdd vss tspc_div2

* references and currents
xbias bias_en en iref_cp iref_d1 iref_d2 iref_twin iref_cc iref_b0 iref_b1 ref_lo ref_mid ref_hi
+ vvar vring vbn vtail vdd vss bias
.ends
