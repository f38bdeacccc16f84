export DESIGN_NAME = sopxo_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sopxo_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/sopxo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow Liberty below the least I/O supply and above the hottest corner, fast Liberty for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ports through clkbuf_2, whose even edges keep CLK's duty cycle
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__clkbuf_2

# a tree for count_clk only, with small buffers and no latency balancing. clk_raw reaches its three sinks
# without a buffer, because every buffer on it keeps switching at 39 MHz once ready is up, and the gates and
# the latch need no balance against the flops behind count_clk.
export CTS_ARGS = -clk_nets count_clk -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
	-buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl

export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))

# the L 0.5 um pfet_01v8_hvt of these cells falls in a model bin that ngspice's parameter check rejects at ss,
# so their figures at the slow corners would not hold
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2
