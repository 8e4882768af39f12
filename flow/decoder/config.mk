# Decoder in the stock flow, sky130hd
decoder_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lagrim_dec
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(decoder_dir)/../../rtl/lagrim_dec.sv)
export SDC_FILE = $(decoder_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at the slow and fast corners of the kit's Liberty
# The kit has no Liberty at 1.71 V, so the slow corner is the next slower one, 1.60 V at 100 C.
sc_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sc_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The core is sized for two power stripes of the platform's 27 um pitch, not for the seven cells.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 8 8 62 62
export PLACE_DENSITY = 0.3

# no clock, so no tree to build or repair around
export SKIP_CTS_REPAIR_TIMING = 1

# keep delay cells off the code path, where port buffering otherwise puts them
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*
