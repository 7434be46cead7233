# ------------------------------------------------------------------------------
# xschem.mk  SPICE netlists of the leaf schematics
# ------------------------------------------------------------------------------

XSCHEM          ?= xschem
XSCHEM_RC       := xschem/xschemrc
XSCHEM_SYMBOLS  := $(wildcard xschem/symbols/*.sym)
NETLIST_DIR     := build/netlists

# Leaf cells
XSCHEM_CELLS    := ckbuf dstage tapbuf banddec pfd pump rbias vwin div8 tapsamp pislice strobe dqsarb
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(NETLIST_DIR)/%.spice)

# ------------------------------------------------------------------------------
# Netlist checks
# ------------------------------------------------------------------------------

# xschem exits 0 on a missing symbol or a repeated instance name, so the netlist
# text is searched for both. The supply ports are checked as the last two. That
# catches most pin sets left without sim_pinnumber, and a cell named like a
# symbol on the search path, whose pin order would otherwise win.
define XSCHEM_NETLIST_CHECK
/IS MISSING/ { bad = bad " missing symbol:" $$0 }
tolower($$1) == ".subckt" {
    subckts++
    if ($$2 != cell) bad = bad " subcircuit named " $$2
    if ($$(NF - 1) != "vdd" || $$NF != "vss") bad = bad " last two ports are not vdd vss"
}
tolower($$1) == ".ends" { ends++ }
/^[A-Za-z]/ && seen[tolower($$1)]++ { bad = bad " duplicate name " $$1 }
$$6 ~ /^[np]mos_/ && $$1 !~ /^[Nn]/ { bad = bad " FinFET " $$1 " without the N prefix" }
END {
    if (subckts != 1 || ends != 1) bad = bad " needs one .subckt and one .ends"
    if (bad != "") { print FILENAME ":" bad > "/dev/stderr"; exit 1 }
}
endef
export XSCHEM_NETLIST_CHECK

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

.PHONY: netlists
netlists: $(XSCHEM_NETLISTS)

# Create the .xschem folder first because xschem may exit 1 without a netlist
# when HOME has none. Each run gets its own XSCHEM_TMP_DIR, since xschem seeds
# its scratch folder names from the clock and parallel runs in one second clash.
# The netlist goes to a scratch name and is moved into place only after the
# checks, so a failed run leaves no target behind.
$(NETLIST_DIR)/%.spice: xschem/%.sch $(XSCHEM_RC) $(XSCHEM_SYMBOLS)
	@mkdir -p $(@D)/.tmp_$* "$$HOME/.xschem"
	@rm -f $@ $@.part
	@$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; set XSCHEM_TMP_DIR $(abspath $(@D))/.tmp_$*' \
	    --netlist_path $(abspath $(@D)) --netlist_filename $(@F).part $< || \
	    { status=$$?; echo "$<: xschem status $$status (status 10 is an open or shorted net)" >&2; exit 1; }
	@rm -rf $(@D)/.tmp_$*
	@test -s $@.part || { echo "$<: xschem wrote no netlist" >&2; exit 1; }
	@awk -v cell=$* "$$XSCHEM_NETLIST_CHECK" $@.part || { rm -f $@.part; exit 1; }
	@mv $@.part $@
