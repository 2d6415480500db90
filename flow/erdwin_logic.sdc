# erdwin_logic: clocks, port delays and derate for the ORFS flow, in ps and fF
current_design erdwin_logic

# ---- clocks as the logic runs; no phase relation between them
create_clock -name clk500   -period 2000 [get_ports clk500_i]
# ck2g_tx is txclkdiv's c2, high 247.9 to 248.7 ps (tb_ser4_window at ss_hot, ff_cold):
# ser4 samples txd on its fall
create_clock -name ck2g_tx  -period 500 -waveform {0 247.9} [get_ports ck2g_tx_i]
create_clock -name ck2g_rx  -period 500 [get_ports ck2g_rx_i]
create_clock -name ck2g_mon -period 500 [get_ports ck2g_mon_i]

# ---- on-chip variation, cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 1.0 [all_outputs]
# ser4 d pin, tb_ser4 at tt (cin_d0_ff)
set_load 0.11 [get_ports txd_o*]

# ---- 2 GHz ports: ser4 and demux4 hang on the same c2 net as the clock port, so these
# delays count from the clock at the port and the logic's clock tree spends the budget.
# txd_o: ser4's input flops take falling data 33.2 ps before c2 falls at ss_hot (17.5 at
# ff_cold); a change 0.6 ps after the fall is not taken at ff_cold (-1.7 at ss_hot);
# tb_ser4_window at ss_hot and ff_cold, schematic, no mismatch
set_output_delay -clock ck2g_tx -clock_fall -max 33.2 [get_ports txd_o*]
set_output_delay -clock ck2g_tx -clock_fall -min -0.6 [get_ports txd_o*]
# rxd_i, rxm_i: demux4 outputs change 242.5 to 256.6 ps after c2 rises (the earliest at
# ss_hot, from the latest steady 243.4 ps before the next rise at ss_hot; 246.9 to 254.2
# at ff_cold); tb_demux4 at ss_hot and ff_cold, schematic, no mismatch
set_input_delay -clock ck2g_rx -max 256.6 [get_ports rxd_i*]
set_input_delay -clock ck2g_rx -min 242.5 [get_ports rxd_i*]
set_input_delay -clock ck2g_mon -max 256.6 [get_ports rxm_i*]
set_input_delay -clock ck2g_mon -min 242.5 [get_ports rxm_i*]

# ---- clk500 ports: the bench's side and the analog codes, 40 % of the period each way,
# from the registers' mean clock arrival once the tree is built (signoff's helper);
# flow/post_cts.tcl reads this file again after the tree
source /opt/signoff/sdc.tcl
set clk500_outside [at_mean_arrival clk500]
set clk500_inputs [get_ports {tx_word_i* reg_addr_i* reg_wdata_i* reg_we_i reg_re_i}]
set_input_delay {*}$clk500_outside -max 800 $clk500_inputs
set_input_delay {*}$clk500_outside -min 0 $clk500_inputs
set clk500_outputs [get_ports {rx_word_o* ddly_en_o* mdly_en_o* dref_o* mref_o* trim_e_o* trim_o_o* \
                               trim_m_o* cal_e_o cal_o_o cal_m_o dcc_o* dcc_ck_o reg_rdata_o* reg_rvalid_o}]
set_output_delay {*}$clk500_outside -max 800 $clk500_outputs
set_output_delay {*}$clk500_outside -min 0 $clk500_outputs

# ---- asynchronous inputs: each enters through a two-flop synchroniser (rst_sync in
# every domain, dcc_up_i in rtl/dcc.sv); a bound of one 2 GHz period, no hold
set_max_delay 500 -from [get_ports {rst_ni dcc_up_i}]
set_false_path -hold -from [get_ports {rst_ni dcc_up_i}]

# ---- crossings: Gray pointers, synchronised flags and the FIFO words they guard, each
# held to one 2 GHz period without the clocks' latency, no hold
foreach from {clk500 ck2g_tx ck2g_rx ck2g_mon} {
  foreach to {clk500 ck2g_tx ck2g_rx ck2g_mon} {
    if {$from ne $to} {
      set_max_delay -ignore_clock_latency 500 -from [get_clocks $from] -to [get_clocks $to]
      set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
    }
  }
}
