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

build: build/phase_gen/fll_phase_gen.spice build/models/xhigh_po_tc.spice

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

trim: build
	@case "$(RANGE)" in \
	  10M) bench=trim ;; \
	  2M5) bench=trim_2m5 ;; \
	  *) echo "make trim: RANGE=$(RANGE) is not a range of clip-fll; use RANGE=10M or RANGE=2M5" >&2; exit 2 ;; \
	esac; \
	signoff sim $(CONFIG) $$bench --corner tt

FINDINGS = frontend_phases:tt frontend_trim:tt frontend_leakage:fast integrator_gain:tt \
           integrator_balance:tt integrator_slew:tt vco_tuning:tt vco_supply:tt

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
# Later work
# ----------------------------------------------------------------------------

corners core model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 1

clean:
	rm -rf build
