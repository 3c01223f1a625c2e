.subckt watrim_logic VDD VSS EN CLK CMP CORE_OK HOLD HOLD_B TIE TIE_B CMPMODE CMPMODE_B
+ EQ EQ_B D0 D1 D2 D3 D4 D5 D0_B D1_B D2_B D3_B D4_B D5_B READY

* INPUT BRIDGES
* Thresholds follow the corner supply {vdd}, not the VDD pin.
aen      [%vd(EN VSS)]      [en_d]      watrim_logic_adc
aclk     [%vd(CLK VSS)]     [clk_d]     watrim_logic_adc
acmp     [%vd(CMP VSS)]     [cmp_d]     watrim_logic_adc
acore_ok [%vd(CORE_OK VSS)] [core_ok_d] watrim_logic_adc

* CONTROLLER
* d_cosim takes each vector MSB first: in = {core_ok, cmp, en, clk}, out = {ready, trim, eq, cmpmode, tie, hold}.
* The library keeps its last outputs in static memory. Use one instance per netlist and
* one transient per ngspice process, because a second copy or a rerun after reset would
* miss output changes.
actrl [core_ok_d cmp_d en_d clk_d]
+ [ready_d d5_d d4_d d3_d d2_d d1_d d0_d eq_d cmpmode_d tie_d hold_d] watrim_logic_ctrl

* OUTPUT BRIDGES
aout [hold_d tie_d cmpmode_d eq_d d0_d d1_d d2_d d3_d d4_d d5_d ready_d]
+ [hold_a tie_a cmpmode_a eq_a d0_a d1_a d2_a d3_a d4_a d5_a ready_a] watrim_logic_dac

* DRIVERS
xhold      hold_a    VSS VSS VDD VDD HOLD      sky130_fd_sc_hd__buf_2
xhold_b    hold_a    VSS VSS VDD VDD HOLD_B    sky130_fd_sc_hd__inv_2
xtie       tie_a     VSS VSS VDD VDD TIE       sky130_fd_sc_hd__buf_2
xtie_b     tie_a     VSS VSS VDD VDD TIE_B     sky130_fd_sc_hd__inv_2
xcmpmode   cmpmode_a VSS VSS VDD VDD CMPMODE   sky130_fd_sc_hd__buf_2
xcmpmode_b cmpmode_a VSS VSS VDD VDD CMPMODE_B sky130_fd_sc_hd__inv_2
xeq        eq_a      VSS VSS VDD VDD EQ        sky130_fd_sc_hd__buf_2
xeq_b      eq_a      VSS VSS VDD VDD EQ_B      sky130_fd_sc_hd__inv_2
xd0        d0_a      VSS VSS VDD VDD D0        sky130_fd_sc_hd__buf_2
xd1        d1_a      VSS VSS VDD VDD D1        sky130_fd_sc_hd__buf_2
xd2        d2_a      VSS VSS VDD VDD D2        sky130_fd_sc_hd__buf_2
xd3        d3_a      VSS VSS VDD VDD D3        sky130_fd_sc_hd__buf_2
xd4        d4_a      VSS VSS VDD VDD D4        sky130_fd_sc_hd__buf_2
xd5        d5_a      VSS VSS VDD VDD D5        sky130_fd_sc_hd__buf_2
xd0_b      d0_a      VSS VSS VDD VDD D0_B      sky130_fd_sc_hd__inv_2
xd1_b      d1_a      VSS VSS VDD VDD D1_B      sky130_fd_sc_hd__inv_2
xd2_b      d2_a      VSS VSS VDD VDD D2_B      sky130_fd_sc_hd__inv_2
xd3_b      d3_a      VSS VSS VDD VDD D3_B      sky130_fd_sc_hd__inv_2
xd4_b      d4_a      VSS VSS VDD VDD D4_B      sky130_fd_sc_hd__inv_2
xd5_b      d5_a      VSS VSS VDD VDD D5_B      sky130_fd_sc_hd__inv_2
xready     ready_a   VSS VSS VDD VDD READY     sky130_fd_sc_hd__buf_2

* MODELS
* XSPICE bridges default to 1 ns delays and edges, far slower than a flop.
.model watrim_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model watrim_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p
* The library is built by make ctrl.
.model watrim_logic_ctrl d_cosim simulation="$ROOT/build/ctrl/watrim_ctrl.so" delay=200p

.ends watrim_logic
