# kerla_logic on the kit's stock OpenROAD flow

KERLA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KERLA_RTL  := $(abspath $(KERLA_FLOW)/../rtl)

export DESIGN_NAME     = kerla_logic
export DESIGN_NICKNAME = kerla_logic
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(KERLA_RTL)/, \
    reset_sync.sv popcount.sv word_1to2.sv phase_detector.sv loop_filter.sv pi_decode.sv \
    frequency_counter.sv sequencer.sv prbs.sv registers.sv kerla_logic.sv)
export SDC_FILE = $(KERLA_FLOW)/kerla_logic.sdc

# the SDC again after the tree, for the post-CTS repair (SDC_FILE is unset by then)
export KERLA_SDC = $(SDC_FILE)

# Map against 2.4 ns, because ABC times the typical Liberty while ck250's 4 ns must hold in
# the slow one, which is about 1.6 times slower
export ABC_CLOCK_PERIOD_IN_PS = 2400

# repair and report both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
# repair the worst 5 % of failing endpoints; the whole 100 % cost 6 minutes of CPU in the
# repairs after the tree and after global routing and moved the worst slack by 0.01 ns
export TNS_END_PERCENT    = 5

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.6

# clock trees within the Liberty's fanout of 8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KERLA_FLOW)/post_cts.tcl

# tracks on the cells' grid, and global routing kept off the pin layer Metal2
export MAKE_TRACKS   = $(KERLA_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(KERLA_FLOW)/fastroute.tcl

# fill without decap cells, which the router can't reach cleanly
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(KERLA_FLOW)/corner_report.tcl
