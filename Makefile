PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/coptra.toml
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: all deps cosim lock step-check test pytest signoff pending tables plots logic-faults track-bandwidth osc divider bbpd buffer loop model logic reset flow wire2 crossings clean

all: lock

deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

cosim: build/cosim/coptra_cosim.so
build/cosim/coptra_cosim.so: $(wildcard rtl/*.sv rtl/cosim/*.sv) scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# the whole transistor loop at one corner, with its figures (over an hour of CPU)
lock: deps cosim
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --form whole

# the tracking run alone at a 1.25 ps maximum step, a test setting, to compare
# its limit cycle with the 5 ps runs of the loop bench
step-check: deps cosim
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --form tracking --max-step 1.25e-12

# unit tests, then the whole sign-off run, then the open items
test: deps cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff:
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

osc divider bbpd buffer loop model: deps cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

logic reset: deps
	$(SIGNOFF) sim $(CONFIG) $@

# the logic through the stock OpenROAD flow
flow: deps
	$(SIGNOFF) sim $(CONFIG) $@

# the logic bench in copies with a deliberate band-search bug each (not in sign-off)
logic-faults: deps
	$(PYTHON) scripts/logic_faults.py

# the model's tracking bandwidth at tt on the worst ratio's steps measured
# afresh, the command of the proportional unit's fault
track-bandwidth: deps
	$(PYTHON) benches/track_bandwidth.py

tables: deps
	$(PYTHON) scripts/sizing_tables.py

plots: deps
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_lock.py
	$(PYTHON) scripts/plot_noise.py tests/cases/blocks_tt.json

# the whole sign-off again with every wire load doubled, compared with a
# nominal run (NOMINAL=folder, build/signoff/coptra-nominal by default)
NOMINAL ?= build/signoff/coptra-nominal
wire2: deps cosim
	$(PYTHON) scripts/wire2.py --nominal $(NOMINAL)

# the block benches at the four crossings the corners leave out (not in
# sign-off); ONLY=buffer and CROSSING=ss_cold narrow the run
crossings: deps cosim
	$(PYTHON) scripts/crossings.py $(if $(ONLY),--only $(ONLY)) $(if $(CROSSING),--crossing $(CROSSING))

clean:
	rm -rf build
