# ORFS configuration of the calibration logic (rtl/kowgain_cal.sv) on IHP SG13G2's 1.2 V
# standard cells, for the kit's stock OpenROAD flow at $FLOW_HOME. Run by flow/run.sh from the
# project's root (paths here are relative to it); outputs under build/flow/.
export DESIGN_NAME     = kowgain_cal
export DESIGN_NICKNAME = kowgain_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = rtl/kowgain_cal.sv
# SystemVerilog (typedef enum, always_ff): Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = flow/constraint.sdc

# timing at the kit's slow and fast corners of the stdcell Liberty, $PDK_ROOT's (the stock flow
# repairs one corner unless given both); the 5 % derate is in the SDC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# synthesis maps with the kit's typical Liberty: the kit's own views throughout (the platform's
# copies are an older revision of the same cells, with other timing tables)
export TYP_LIB_FILES   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES       = $(TYP_LIB_FILES)
# hold repaired to 50 ps beyond zero, so the routed clock's small shifts keep it positive
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# about 70 registers and their decode: a small core inside the power rings (CORE_MARGIN 17.5)
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# the Liberty's fanout limit of 8 binds the clock tree: clusters of at most 8 sinks, and a
# buffer distance for the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global
# routing layer adjustment of 0.3
export MAKE_TRACKS   = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# fill without decap cells (placed before detailed routing, the plain fillers are clean)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed for the detailed router
export OR_SEED = 1
