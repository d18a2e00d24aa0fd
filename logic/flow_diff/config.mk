# beitone's flow with the enable load of beitone_diff, whose sdc is the only file of its own
include $(dir $(DESIGN_CONFIG))../flow/config.mk

export IO_CONSTRAINTS = $(DESIGN_DIR)/../flow/pins.tcl
export MAKE_TRACKS = $(DESIGN_DIR)/../flow/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/../flow/fastroute.tcl
