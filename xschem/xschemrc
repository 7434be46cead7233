# ------------------------------------------------------------------------------
# xschemrc  search path and netlist settings for leaf cells
# ------------------------------------------------------------------------------

set project_xschem_dir [file dirname [file normalize [info script]]]

# ------------------------------------------------------------------------------
# Symbol search path
# ------------------------------------------------------------------------------

# The project symbols come first on purpose. The project res.sym shadows the
# system one of the same name, so every resistor picks up its corner scale.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $project_xschem_dir/symbols
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices

# ------------------------------------------------------------------------------
# Netlisting
# ------------------------------------------------------------------------------

# The top is written as a real .subckt and .ends pair, not the commented
# **.subckt form, so a netlist can be included as it stands.
set netlist_type      spice
set top_is_subckt     1
set lvs_netlist       0
set split_files       0
set flat_netlist      0
set local_netlist_dir 0

# ------------------------------------------------------------------------------
# Port order
# ------------------------------------------------------------------------------

# xschem 3.4.7 orders the .subckt ports by the sim_pinnumber attribute of the
# ipin, opin and iopin instances, but only when every one of them carries it.
# With any pin unnumbered it falls back to the order of the pins in the .sch
# file, which moves when a pin is deleted and placed again. Number every pin
# from 1 in the order of the cell's port list, with vdd and vss last. Equal
# numbers keep file order.
#
# A .sym named like the cell, beside the schematic or on the search path,
# overrides both with its own pin order, so leaf cells have no symbol. A bus
# pin such as band_t[2:0] expands high bit first, band_t[2] band_t[1] band_t[0].

# ------------------------------------------------------------------------------
# Symbol formats
# ------------------------------------------------------------------------------

# An @token in a format string runs on to the next space, so @nfin*9.2e-16
# would look up an attribute of that whole name and print nothing. The project
# symbols end the token with an escaped star, written \\\\* in the .sym file,
# which reaches the netlist as {4*9.2e-16}.
