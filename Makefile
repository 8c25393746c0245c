# Cieda: build, benches and tests.
#   make build              xschem netlists of the leaf cells, the logic for d_cosim, the model's filter (OpenVAF)
#   make loop CORNER=tt     the whole transistor loop at 1.2 GHz: fout, static phase error, DJ, duty
#                           (FREF=0.9e9 DUTY=0.45: another reference in 0.6..1.2 GHz and duty in 0.4..0.6)
#   make loop600 CORNER=tt  the whole transistor loop at 600 MHz in the band that the search settles on
#   make line CORNER=tt     the delay line's bands over the pump's control window
#   make model CORNER=ff    the behavioural model fitted at the corner: cold starts and band search, lock cycles, bandwidth
#   make mismatch           tap spacing under 15 mV threshold mismatch, 20 fixed seeds, typical corner
#   make wireload           every transistor row rerun with cwire doubled: each margin's move (runs/wireload.md)
#   make flow               the logic through the stock ASAP7 flow, timed at slow and fast (build/flow/report.txt)
#   make test               pytest, then signoff run (whole), then the pending list
# Every bench runs through signoff, which supplies the models, the corner and the blocks' netlists.

SHELL      := /bin/bash
BUILD      := build
CONFIG     := signoff/cieda.toml
LIMITS     := signoff/cieda.limits.toml
PY         := $(BUILD)/venv/bin/python
CORNERS    := $(shell awk '/^\[\[corner\]\]/{c=1} c && /^name =/{gsub(/"/,"",$$3); print $$3; c=0}' $(LIMITS))
CORNER     ?= tt
XSCHEM_SCH := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,$(BUILD)/xschem/%.spice,$(XSCHEM_SCH))
RTL        := $(wildcard rtl/*.sv)
OSDI       := $(BUILD)/model/lpf_model.osdi

.PHONY: build netlists logic osdi venv flow test pytest signoff pending loop loop600 line model mismatch spe_mismatch budget wireload datasheet check-corner check-reference clean

build: netlists logic osdi

# xschem needs a .xschem folder in HOME, so it gets one of its own under build/.
$(BUILD)/xschem/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/*.sym)
	@mkdir -p $(BUILD)/xschem $(BUILD)/xhome/.xschem
	HOME=$(abspath $(BUILD)/xhome) xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' -o $(BUILD)/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "error: $@ has no .subckt $* (xschem netlist cut or commented)"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

logic: $(BUILD)/rtl/cieda_ctrl_cosim.vvp

$(BUILD)/rtl/cieda_ctrl_cosim.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s cieda_ctrl_cosim $(RTL)

# the model's Verilog-A filter, compiled for ngspice (signoff/cieda.toml lists it in [spice] osdi)
osdi: $(OSDI)

$(OSDI): model/lpf_model.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

venv: $(PY)
$(PY):
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet numpy pytest matplotlib

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

FREF       ?=
DUTY       ?=

# the reference and duty that make loop passes to the bench, checked before signoff empties its folder
check-reference: venv
	@LOOP_FREF="$(FREF)" LOOP_DUTY="$(DUTY)" $(PY) -m cieda.loopbench

loop: check-corner check-reference build venv
	LOOP_FREF="$(FREF)" LOOP_DUTY="$(DUTY)" signoff sim $(CONFIG) loop --corner $(CORNER)

loop600 line model spe_mismatch: check-corner build venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

mismatch: build venv
	signoff sim $(CONFIG) mismatch --corner tt

flow:
	flow/run.sh

budget datasheet:
	@echo "error: make $@ is not built yet; see signoff/pending" >&2; exit 2

# the transistor rows rerun with cwire doubled (0.3 fF) and their margins against the corners' 0.15 fF
# (NOMINAL=build/signoff/cieda takes the 0.15 fF figures from that run; CORES=4 gives signoff sim -j 4)
wireload: build venv
	$(PY) -m cieda.wireload $(if $(NOMINAL),--nominal $(NOMINAL)) $(if $(CORES),--cores $(CORES))

pytest: venv
	$(PY) -m pytest -q tests

signoff: build venv
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: build venv
	$(PY) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
