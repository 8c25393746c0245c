# Cieda: build, benches and tests.
#   make build              xschem netlists of the leaf cells, the logic for d_cosim, the model's filter (OpenVAF)
#   make loop CORNER=tt     the whole transistor loop at 1.2 GHz: fout, static phase error, DJ, duty
#                           (FREF=0.9e9 DUTY=0.45: another reference in 0.6..1.2 GHz and duty in 0.4..0.6)
#   make loop600 CORNER=tt  the whole transistor loop at 600 MHz in the band that the search settles on
#   make line CORNER=tt     the delay line's bands over the pump's control window
#   make model CORNER=ff    the behavioural model fitted at the corner: cold starts and band search, lock cycles, bandwidth
#   make tuning             the delay line's tuning curves at tt and ss (CORNER=ff for one): runs/tuning/, doc/tuning-*.png
#   make mismatch           tap spacing under 15 mV threshold mismatch, 20 fixed seeds, typical corner
#   make wireload           every transistor row rerun with cwire doubled: each margin's move (runs/wireload.md)
#   make datasheet          doc/datasheet.md and the README's results, from the recorded runs under runs/
#   make plots RUN=...      the datasheet's PNG plots from the recorded runs and a whole signoff run's folder
#   make blocks             the block benches at every corner, recorded for the datasheet (runs/blocks)
#   make flow               the logic through the stock ASAP7 flow, timed at slow and fast (build/flow/report.txt)
#   make budget             the random-jitter ESTIMATE at ss (CORNER=tt for another): runs/budget.md, doc/phase-noise-ss.png
#   make test               pytest, then signoff run (whole), then the pending list
# Every bench runs through signoff, which supplies the models, the corner and the blocks' netlists.

SHELL      := /bin/bash
BUILD      := build
CONFIG     := signoff/cieda.toml
LIMITS     := signoff/cieda.limits.toml
PY         := $(BUILD)/venv/bin/python
CORNERS    := $(shell awk '/^\[\[corner\]\]/{c=1} c && /^name =/{gsub(/"/,"",$$3); print $$3; c=0}' $(LIMITS))
CORNER     ?= tt
comma      := ,
XSCHEM_SCH := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,$(BUILD)/xschem/%.spice,$(XSCHEM_SCH))
RTL        := $(wildcard rtl/*.sv)
OSDI       := $(BUILD)/model/lpf_model.osdi

.PHONY: build netlists logic osdi venv flow test pytest signoff pending loop loop600 line model mismatch spe_mismatch budget tuning wireload datasheet plots blocks check-corner check-reference clean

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

# every corner CORNER names (one, or a list where the target takes several) is one of the limits' corners
check-corner:
	@test -n "$(strip $(CORNER))" || { echo "error: no corner given; the corners are: $(CORNERS)" >&2; exit 2; }
	@for c in $(CORNER); do case " $(CORNERS) " in *" $$c "*) ;; *) echo "error: unknown corner '$$c'; the corners are: $(CORNERS)" >&2; exit 2;; esac; done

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

# the random-jitter estimate: the budget bench at the slow corner (the row's) unless CORNER is given,
# then its record and its phase-noise plot from the bench's run folder
BUDGET_RUN := $(BUILD)/signoff/cieda.sim.budget/spec/budget
budget: CORNER = ss
budget: check-corner build venv
	signoff sim $(CONFIG) budget --corner $(CORNER)
	$(PY) -m cieda.budgetrecord $(BUDGET_RUN)/$(CORNER) runs/budget.md
	$(PY) -m cieda.plots noise $(BUDGET_RUN)/$(CORNER) doc/phase-noise-$(CORNER).png

# the datasheet's tuning curves: the tuning bench (the fit, then every band at ten points over the pump's
# window) at tt and ss unless CORNER names one, each corner's table recorded in runs/tuning/CORNER.csv with
# its generator, command and commit (the tree as it stood before the run), and drawn as doc/tuning-CORNER.png
TUNING_RUN := $(BUILD)/signoff/cieda.sim.tuning/spec/tuning
TUNING_SIM  = signoff sim $(CONFIG) tuning --corner $(subst $(eval) ,$(comma),$(strip $(CORNER))) -j 2
tuning: CORNER = tt ss
tuning: check-corner build venv
	commit="$$($(PY) -c 'from cieda.budgetrecord import commit; print(commit())')" && $(TUNING_SIM) && \
	for c in $(CORNER); do \
	  $(PY) -m cieda.tuningrecord $(TUNING_RUN)/$$c runs/tuning/$$c.csv --command "make tuning: $(TUNING_SIM)" --commit "$$commit" && \
	  $(PY) -m cieda.plots tuning runs/tuning/$$c.csv doc/tuning-$$c.png || exit 1; \
	done

# the block benches at every corner, recorded for the datasheet's block figures (runs/blocks)
blocks: build venv
	signoff sim $(CONFIG) vwin pump pfd cdet refdet outpath div4 --corner $(subst $(eval) ,$(comma),$(CORNERS)) -j 4 --out $(BUILD)/signoff/blocks
	$(PY) -m cieda.datasheet record $(BUILD)/signoff/blocks/spec --out runs/blocks \
	  --run "signoff sim of the block benches at every corner, commit $$(git rev-parse --short HEAD), $$(date +%F)" \
	  --label "blocks $$(git rev-parse --short HEAD)"

# the datasheet's plots: tuning curves from make tuning's record (runs/tuning), the cold start and the
# layout from a whole signoff run's own folder (RUN=build/signoff/cieda), the phase noise from make
# budget's run
RUN        ?= build/signoff/cieda
plots: venv
	@test -d "$(RUN)/spec/model/tt" || { echo "error: RUN=$(RUN) is not a whole signoff run's folder" >&2; exit 2; }
	$(PY) -m cieda.plots tuning runs/tuning/tt.csv doc/tuning-tt.png
	$(PY) -m cieda.plots tuning runs/tuning/ss.csv doc/tuning-ss.png
	$(PY) -m cieda.plots coldstart $(RUN)/spec/model/tt doc/lock-coldstart-tt.png
	$(PY) -m cieda.plots layout $(RUN)/spec/flow doc/flow-layout.png
	$(PY) -m cieda.plots noise $(BUDGET_RUN)/ss doc/phase-noise-ss.png

# doc/datasheet.md and the README's results from the recorded runs under runs/ (python -m cieda.datasheet
# record SPEC_FOLDER --run NAME records a whole signoff run there first)
datasheet: venv
	$(PY) -m cieda.datasheet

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
