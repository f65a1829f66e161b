export DESIGN_NAME = kairn_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(KAIRN_ROOT)/rtl/kairn_sar.sv $(KAIRN_ROOT)/flow/kairn_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KAIRN_ROOT)/flow/kairn_sar.sdc
export KAIRN_SDC = $(SDC_FILE)

# slow and fast at the kit's supplies just outside 1.71 and 1.89 V, at -40 C, the slower of the
# kit's two temperatures at 1.60 V; both err to the pessimistic side of the macro's range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 2

# port budgets count from the built tree, so timing is repaired once the sdc is read again, after
# the hook has cut the tree to one buffer a net
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAIRN_ROOT)/flow/post_cts.tcl

# each of the three clock nets (clk and the two gates' outputs) has nine sinks, built from the two
# smallest clock buffers with no dummy loads and no delay chains to match the gated registers'
# latency. The one hold cell that stays delays run, the synchroniser's output, on its way to the
# registers' resets, for the removal check of the registers behind the gates, which see the edge
# after the gate's delay; run changes only with enable, so the cell costs no switching power.
export CTS_ARGS = -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -sink_clustering_enable -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}

# the resizer otherwise picks a 0.5 ns delay buffer for the cmp_clk port
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
  sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
  sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
  sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

# the inputs are buffered; the ctl registers and gates drive the dac array's 15 fF themselves,
# because a port buffer costs 0.3 ns of the 1.6 ns budget at the slow corner
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2
