export DESIGN_NAME = suctrak_logic
export DESIGN_NICKNAME = suctrak_logic
export PLATFORM = ihp-sg13g2

FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCES)))

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,counter.sv tracker.sv wake.sv suctrak_logic.sv)
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SUCTRAK_SDC = $(SDC_FILE)

# CORNERS
# The kit's own Liberty is newer than the platform's copy, and the timing script reads it too. The
# typical view maps the logic, and both ends are repaired.
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# SYNTHESIS
# The platform takes ABC's period from a literal -period in the SDC, which this SDC computes, so the
# fast budget is given here.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 4101

# CELLS
# Drive strengths above 1 (above 2 for buffers and inverters) are kept out, because the handshake
# budget is loose and every wider cell leaks for the whole scan period. Delay cells are kept out too:
# the resizer picks dlygate4sd3_1 (0.40 nW) as a fanout buffer, and hold is met by constraint.
export DONT_USE_CELLS = sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 sg13g2_and4_2 \
  sg13g2_mux2_2 sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 sg13g2_nor3_2 \
  sg13g2_nor4_2 sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2 sg13g2_dfrbpq_2 \
  sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 \
  sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# PORTS
# Every port meets a kit cell inside the macro: each output passes a kit inverter or buffer to its
# analog block, and each analog output reaches the logic through a kit buffer. Port buffers would
# add 34 buf_1 (3.7 nW of leakage at typical) and buy no drive or slew.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too. The tree is built from buf_1 without dummy
# loads, which the handshake's loose budget allows.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list sg13g2_buf_1 -dont_use_dummy_load

# Input budgets need the built tree, so the repair after the tree runs in post_cts.tcl instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl

# REPAIR
# 25 ps covers the gap between the flow's last estimate and the routed timing.
export HOLD_SLACK_MARGIN = 0.025
export TNS_END_PERCENT = 100

# FILL
# Decap cells leak about 60 pW/um2, so the rows are filled with plain fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
