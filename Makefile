# ----------------------------------------------------------------------------
# Makefile    Build, simulate and sign off clip-fll
# ----------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG    = signoff/clip_fll.toml
RANGE    ?= 10M

export PDK_ROOT

.PHONY: all build typ trim test signoff findings corners core model datasheet clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: build/phase_gen/fll_phase_gen.spice build/models/xhigh_po_tc.spice build/layout/fll_frontend.gds

build/phase_gen/fll_phase_gen.json: rtl/fll_phase_gen.sv tools/synth_phase_gen.tcl
	mkdir -p $(@D)
	OUT=$(@D) TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -c tools/synth_phase_gen.tcl

build/phase_gen/fll_phase_gen.spice: build/phase_gen/fll_phase_gen.json tools/phase_gen_spice.py $(CONFIG)
	$(PYTHON) tools/phase_gen_spice.py $< $@ --kit-spice $(KIT_CELLS) --config $(CONFIG)

build/models/xhigh_po_tc.spice: tools/xhigh_po_tc.py
	$(PYTHON) tools/xhigh_po_tc.py $@ --pdk-root $(PDK_ROOT)

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

typ: build
	signoff sim $(CONFIG) typ --corner tt

# Every row at tt, slow and fast, with the mismatch samples
corners: build
	CLIPFLL_FULL=1 signoff run $(CONFIG)

trim: build
	@case "$(RANGE)" in \
	  10M) bench=trim ;; \
	  2M5) bench=trim_2m5 ;; \
	  *) echo "make trim: RANGE=$(RANGE) is not a range of clip-fll; use RANGE=10M or RANGE=2M5" >&2; exit 2 ;; \
	esac; \
	signoff sim $(CONFIG) $$bench --corner tt

FINDINGS = $(foreach corner,tt slow fast,$(addsuffix :$(corner),frontend_phases frontend_trim \
           frontend_leakage integrator_gain integrator_balance integrator_slew vco_tuning vco_supply))

findings: build
	@for item in $(FINDINGS); do \
	  bench=$${item%%:*}; corner=$${item##*:}; \
	  echo "== $$bench at $$corner"; \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/fll_frontend.gds

# Magic exits with status 0 after a script error, so the rule judges the run
# by the GDS that the script writes last.
build/layout/fll_frontend.gds: layout/fll_frontend.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/fll_frontend.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { echo "make layout: Magic wrote no $@; see $(@D)/magic.log" >&2; exit 1; }

core: build
	signoff run signoff/fll_frontend.toml

# ----------------------------------------------------------------------------
# Later work
# ----------------------------------------------------------------------------

model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 1

clean:
	rm -rf build
