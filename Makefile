CONFIG := signoff/mobius_vane.toml
STATE ?= 00000
CORNER ?= tt
VIEW ?= extracted
SIM := build/signoff/mobius_vane.sim.chain/spec/chain/$(CORNER)

# the T stages come from their layout unless VIEW=schematic
ifeq ($(VIEW),schematic)
VIEW_FLAG := --schematic
else ifeq ($(VIEW),extracted)
VIEW_FLAG :=
else
$(error VIEW=$(VIEW): use VIEW=extracted or VIEW=schematic)
endif

.PHONY: deps sparams phase-error stage test pytest signoff gds crossings mc compression-sweep compression-ff

deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# MAIN JOB
sparams: deps gds
	signoff sim $(CONFIG) chain --corner $(CORNER) $(VIEW_FLAG) --samples 0
	mkdir -p build/sparams
	python3 -m mobius_vane.touchstone $(SIM) $(STATE) build/sparams/mobius_vane_$(STATE)_$(CORNER).s2p

phase-error: deps gds
	signoff sim $(CONFIG) chain --corner $(CORNER) $(VIEW_FLAG) --samples 0
	python3 -m mobius_vane.chain_report --table $(SIM)

# one stage wrapper between 50 ohm ports, e.g. make stage STAGE=tee45
stage: deps gds
	signoff sim $(CONFIG) stage_$(STAGE) --corner $(CORNER) $(VIEW_FLAG) --samples 0

# LAYOUT
gds:
	mkdir -p build/gds
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# CORNER CROSSINGS
# Run once outside CI. SIM_JOBS caps the ngspice runs at once, one thread each.
# The drawn core's bench runs again on the core's own configuration, whose row
# it carries. Each log holds its command, the console output and the exit status.
SIM_JOBS ?= 3
CROSSING_CORNERS := ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := stage_pi180 stage_tee45 stage_tee11 stage_tee22 stage_pi90 tee_group switching idle chain
CORE_CROSSING_BENCHES := tee_group

crossings: deps gds
	@mkdir -p build/crossings; \
	crossing() { \
	  log=build/crossings/$$1.log; shift; \
	  echo "$$*"; echo "\$$ $$*" > $$log; \
	  "$$@" >> $$log 2>&1; echo "exit status $$?" >> $$log; \
	  tail -n +2 $$log; \
	}; \
	crossing mobius_vane signoff sim crossings/mobius_vane.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(SIM_JOBS) --out build/crossings/mobius_vane; \
	crossing tee_core signoff sim crossings/tee_core.toml $(CORE_CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(SIM_JOBS) --out build/crossings/tee_core; \
	python3 -m mobius_vane.crossings build/crossings/mobius_vane.log build/crossings/tee_core.log \
	  --output doc/crossings.md

# RECORDED COMPRESSION
# Run outside CI. The sweep forces every state in turn through sweep_state, on
# a copy of the compression deck without its default line, because a default
# placed after the value from --at would win over it. The ff run is the CI
# bench with its own state search. Each target keeps its log (command,
# revision, times, console output, exit status) and rewrites the record from
# both logs, so a record that is missing or failed shows there.
SWEEP_JOBS ?= 8
SWEEP_STATES ?= $(shell seq -s, 0 31)
RECORDS_CONFIG := records/compression.toml
RECORDS := doc/compression_records.md
STATE_DEFAULT := .param sweep_state = -1

define record_run
record() { \
  log=$$1; shift; \
  echo "$$*"; \
  { echo "\$$ $$*"; \
    echo "revision $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with local changes')"; \
    date -u +"started %FT%TZ"; } > $$log; \
  "$$@" >> $$log 2>&1; status=$$?; \
  { date -u +"finished %FT%TZ"; echo "exit status $$status"; } >> $$log; \
  tail -n +4 $$log; \
}
endef

compression-sweep: deps gds
	@mkdir -p build/compression; \
	test "$$(grep -cxF '$(STATE_DEFAULT)' benches/compression.sp)" = 1 || \
	  { echo "benches/compression.sp must hold exactly one line '$(STATE_DEFAULT)'"; exit 1; }; \
	grep -vxF '$(STATE_DEFAULT)' benches/compression.sp > build/compression/sweep.sp; \
	$(record_run); \
	record build/compression/sweep.log signoff sim $(RECORDS_CONFIG) compression_sweep --corner tt $(VIEW_FLAG) \
	  --samples 0 --at sweep_state=$(SWEEP_STATES) -j $(SWEEP_JOBS) --out build/compression/sweep; \
	status=$$(tail -n 1 build/compression/sweep.log | cut -d' ' -f3); \
	python3 -m mobius_vane.compression_records --sweep build/compression/sweep.log \
	  --ff build/compression/ff.log --output $(RECORDS) || status=1; \
	exit $$status

compression-ff: deps gds
	@mkdir -p build/compression; \
	$(record_run); \
	record build/compression/ff.log signoff sim $(RECORDS_CONFIG) compression --corner ff $(VIEW_FLAG) \
	  --samples 0 -j 1 --out build/compression/ff; \
	status=$$(tail -n 1 build/compression/ff.log | cut -d' ' -f3); \
	python3 -m mobius_vane.compression_records --sweep build/compression/sweep.log \
	  --ff build/compression/ff.log --output $(RECORDS) || status=1; \
	exit $$status

# MISMATCH
# 40 fixed-seed samples of the chain at the slow corner, e.g. make mc VDD=1.08 TEMP=-20
VDD ?= 1.08
TEMP ?= -20
MC_SAMPLES := 40

mc: deps gds
	@mkdir -p build; \
	command="signoff sim $(CONFIG) chain --corner ss --samples $(MC_SAMPLES) --at vdd=$(VDD) --at temp=$(TEMP) -j $(SIM_JOBS) --out build/mc"; \
	echo "$$command"; \
	$$command > build/mc.log 2>&1; status=$$?; \
	cat build/mc.log; \
	python3 -m mobius_vane.mismatch build/mc/spec/chain --samples $(MC_SAMPLES) --log build/mc.log || status=1; \
	exit $$status

# TESTS
test: pytest signoff

pytest: deps
	python3 -m pytest -q tests

signoff: deps gds
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
