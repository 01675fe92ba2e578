flow_dir := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = jestr_seq
export DESIGN_NICKNAME = jestr_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/jestr_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc
# the flow unsets SDC_FILE before the steps that must read the constraints again
export SEQ_SDC = $(SDC_FILE)

# slow and fast corners
# The channel runs from 1.7 to 1.9 V and -40 to 60 C. No ss view lies between 1.6 and 1.76 V, so the slow corner
# is ss at 1.60 V and -40 C, the slowest ss view at or below 1.7 V (at this supply the cold view is slower than
# the 100 C one). The fast corner is ff at 1.95 V and -40 C: both ff views at 1.95 V bound 1.9 V, and the flops'
# clock-to-output, on which hold depends here, is shortest cold.
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30

# clock trees
# The free-running CLK has eleven sinks (nine flops and the two clock gates) within about 30 um, so it gets no
# tree and drives them from its pin. The stock settings gave it a tree of ten clkbuf_16 with delay buffers to
# balance it against the gated clocks, all switching at 10 MHz. The gated clocks get trees of clkbuf_1.
export CTS_ARGS = -clk_nets {watchdog_clock sequence_clock} -buf_list sky130_fd_sc_hd__clkbuf_1 \
  -root_buf sky130_fd_sc_hd__clkbuf_1 -no_insertion_delay -dont_use_dummy_load

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(flow_dir)/tie_padding.tcl
export PRE_CTS_TCL = $(flow_dir)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/tie_padding.tcl

# run
export NUM_CORES = 2
export OR_SEED = 1
