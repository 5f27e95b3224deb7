CONFIG := signoff/mobius_vane.toml
STATE ?= 00000
CORNER ?= tt
VIEW ?= extracted
SIM := build/signoff/mobius_vane.sim.chain/spec/chain/$(CORNER)

# the stages come from their layout unless VIEW=schematic
ifeq ($(VIEW),schematic)
VIEW_FLAG := --schematic
else ifeq ($(VIEW),extracted)
VIEW_FLAG :=
else
$(error VIEW=$(VIEW): use VIEW=extracted or VIEW=schematic)
endif

.PHONY: deps sparams phase-error stage test pytest signoff gds merged trim crossings mc compression-sweep \
	compression-ff compression-rank model-check budget datasheet datasheet-runs table table-check table-synth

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

# MERGED VIEW
# signoff's extraction of every drawn cell with the parallel fingers of each
# switch merged into one device, for signoff/mobius_vane_merged.toml
DRAWN_CELLS := $(shell sed -n 's|^extracted = "build/merged/\(.*\)\.spice"|\1|p' signoff/mobius_vane_merged.toml)

# The extraction comes from the signed-off configuration, because the merged one
# names build/merged as its netlists and cannot start from a clean tree.
merged: deps gds
	signoff extract $(CONFIG) $(DRAWN_CELLS)
	python3 -m mobius_vane.merge_fingers $(DRAWN_CELLS:%=build/extracted/%.spice) --output build/merged

# TRIM
# Run outside CI. Each round draws and extracts the cells, simulates the leaf
# admittances in both views at every corner, and writes the centred inductors
# and caps into circuits/. The chain bench then runs in both views.
TRIM_ROUNDS ?= 2
TRIM_CORNERS := tt,ss,ss_hot,ff

trim: deps
	@set -e; for round in $$(seq $(TRIM_ROUNDS)); do \
	  echo "trim round $$round of $(TRIM_ROUNDS)"; \
	  $(MAKE) --no-print-directory merged; \
	  signoff sim trim/split.toml leaf_ports --corner $(TRIM_CORNERS) --samples 0 -j $(SIM_JOBS) --out build/trim/split; \
	  signoff sim trim/merged.toml leaf_ports --corner $(TRIM_CORNERS) --samples 0 -j $(SIM_JOBS) --out build/trim/merged; \
	  python3 -m mobius_vane.trim --split build/trim/split --merged build/trim/merged --write \
	    --summary build/trim/round$$round.json; \
	done
	$(MAKE) --no-print-directory merged
	signoff sim $(CONFIG) chain --corner $(TRIM_CORNERS) --samples 0 -j $(SIM_JOBS) --out build/trim/chain_split
	signoff sim signoff/mobius_vane_merged.toml chain --corner $(TRIM_CORNERS) --samples 0 -j $(SIM_JOBS) \
	  --out build/trim/chain_merged

# CORNER CROSSINGS
# Run once outside CI. SIM_JOBS caps the ngspice runs at once, one thread each.
# The drawn core's bench runs again on the core's own configuration, whose row
# it carries. The VGA's four shortest benches run in a configuration of their
# own at every crossing, including the two that move vcc alone, which leave
# the phase shifter as it is at ss and ff. Each log holds its command, the
# console output and the exit status.
SIM_JOBS ?= 3
CROSSING_CORNERS := ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := stage_pi180 stage_tee45 stage_tee11 stage_tee22 stage_pi90 tee_group switching idle chain
CORE_CROSSING_BENCHES := tee_group
VGA_CROSSING_CORNERS := $(CROSSING_CORNERS),ss_cold_vcc_high,ff_hot_vcc_low
VGA_CROSSING_BENCHES := vga_startup vga_shift vga_noise vga_steps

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
	crossing vga signoff sim crossings/vga.toml $(VGA_CROSSING_BENCHES) --corner $(VGA_CROSSING_CORNERS) \
	  --samples 0 -j $(SIM_JOBS) --out build/crossings/vga; \
	python3 -m mobius_vane.crossings build/crossings/mobius_vane.log build/crossings/tee_core.log \
	  build/crossings/vga.log --output doc/crossings.md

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

# The search alone at tt, ranking all 32 states without a power sweep. Its last
# line is the SWEEP_STATES list of the eight worst, for example
# make compression-sweep SWEEP_STATES=$$(make -s compression-rank | tail -n 1 | cut -d= -f2)
SWEEP_DEFAULT := .param power_sweep = 1

compression-rank: deps gds
	@mkdir -p build/compression; \
	test "$$(grep -cxF '$(SWEEP_DEFAULT)' benches/compression.sp)" = 1 || \
	  { echo "benches/compression.sp must hold exactly one line '$(SWEEP_DEFAULT)'"; exit 1; }; \
	awk -v line='$(SWEEP_DEFAULT)' '$$0 == line { print ".param power_sweep = 0"; next } { print }' \
	  benches/compression.sp > build/compression/rank.sp; \
	signoff sim $(RECORDS_CONFIG) compression_rank --corner tt $(VIEW_FLAG) --samples 0 -j 1 \
	  --out build/compression/rank > build/compression/rank.log 2>&1 || \
	  { cat build/compression/rank.log; exit 1; }; \
	python3 -m mobius_vane.compression_ranking build/compression/rank/spec/compression_rank/tt --count 8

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

# MODEL
# The testbench checks known answers on two parameter files, then every damaged
# file must stop the model with its own message. Built with CHANNEL, the same
# testbench and sweep run the receive channel's model, on the same cases with a
# VGA file and table contents beside them.
MODEL_SOURCES := model/two_port.sv model/mobius_vane.sv
CHANNEL_SOURCES := $(MODEL_SOURCES) model/mobius_vane_rx.sv
MODEL_CASES := tests/cases/model
CHANNEL_FILES := +params=$(MODEL_CASES)/lines.txt +vga=$(MODEL_CASES)/vga_lines.txt \
	+contents=$(MODEL_CASES)/contents.mem
LINT := verilator --lint-only -Wall --timing --no-sched-zero-delay

# Runs testbench $(1) on each file of $(2), given by the plusargs $(3) with
# FILE in its place, and takes the first message of model $(4). A damaged file
# whose second line reads "stops with: TEXT" must give a message holding TEXT.
# The first of two equal plusargs wins, so FILE goes ahead of the good files.
define refused
	@status=0; \
	for file in $(2); do \
	  vvp -n $(1) $(subst FILE,$$file,$(3)) +case=bad > build/model/bad.log 2>&1; code=$$?; \
	  message=$$(grep -m1 -o '$(4): .*' build/model/bad.log); \
	  expected=$$(sed -n '2s/^\(#\|\/\/\) stops with: //p' $$file 2>/dev/null); \
	  if [ $$code -ne 0 ] && [ -n "$$message" ] && printf '%s' "$$message" | grep -qF -- "$$expected"; then \
	    echo "refused $$file: $$message"; \
	  else \
	    echo "FAILED: the model did not stop on $$file with '$$expected' (exit $$code)"; cat build/model/bad.log; \
	    status=1; \
	  fi; \
	done; \
	exit $$status
endef

model-check:
	@mkdir -p build/model
	$(LINT) $(MODEL_SOURCES)
	$(LINT) $(CHANNEL_SOURCES) --top-module mobius_vane_rx
	$(LINT) $(MODEL_SOURCES) model/mobius_vane_tb.sv --top-module mobius_vane_tb
	$(LINT) -DCHANNEL $(CHANNEL_SOURCES) model/mobius_vane_tb.sv --top-module mobius_vane_tb
	$(LINT) $(MODEL_SOURCES) model/mobius_vane_sweep.sv --top-module mobius_vane_sweep
	$(LINT) -DCHANNEL $(CHANNEL_SOURCES) model/mobius_vane_sweep.sv --top-module mobius_vane_sweep
	iverilog -g2012 -Wall -o build/model/tb.vvp $(MODEL_SOURCES) model/mobius_vane_tb.sv
	iverilog -g2012 -Wall -DCHANNEL -o build/model/tb_channel.vvp $(CHANNEL_SOURCES) model/mobius_vane_tb.sv
	vvp -n build/model/tb.vvp +params=$(MODEL_CASES)/lines.txt +case=lines
	vvp -n build/model/tb.vvp +params=$(MODEL_CASES)/pair.txt +case=pair
	vvp -n build/model/tb_channel.vvp $(CHANNEL_FILES) +case=lines
	vvp -n build/model/tb_channel.vvp +params=$(MODEL_CASES)/pair.txt +vga=$(MODEL_CASES)/vga_pair.txt \
	  +contents=$(MODEL_CASES)/contents.mem +case=pair
	$(call refused,build/model/tb.vvp,$(MODEL_CASES)/bad_*.txt $(MODEL_CASES)/absent.txt,+params=FILE,mobius_vane)
	$(call refused,build/model/tb_channel.vvp,$(MODEL_CASES)/vga_bad_*.txt $(MODEL_CASES)/vga_absent.txt,\
	  +vga=FILE $(CHANNEL_FILES),mobius_vane_rx)
	$(call refused,build/model/tb_channel.vvp,$(MODEL_CASES)/contents_bad_*.mem $(MODEL_CASES)/contents_absent.mem,\
	  +contents=FILE $(CHANNEL_FILES),mobius_vane_rx)

# TABLE LOGIC
# rtl/gain_table_synth.sh maps the logic on the kit's cells at typical, here
# and in the table bench. table-check lints, then runs the table bench into
# build/table and fails on any failed check. The d_cosim object for table_rw
# is the netlist under a top with one input and one output vector. The kit's
# cell models compile with warnings about their specify blocks, which
# -gno-specify leaves out, so the compile log is shown only on failure.
TABLE_BUILD := build/table
TABLE_RESET := rtl/gain_table_reset.mem
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
GATE_SIM := iverilog -g2012 -gno-specify

$(TABLE_BUILD)/gain_table_gl.v: rtl/gain_table.sv rtl/gain_table_synth.sh $(TABLE_RESET)
	bash rtl/gain_table_synth.sh $(TABLE_RESET) $@

$(TABLE_BUILD)/gain_table_cosim.vvp: $(TABLE_BUILD)/gain_table_gl.v rtl/gain_table_cosim.sv
	$(GATE_SIM) -o $@ rtl/gain_table_cosim.sv $< $(STDCELL_MODELS) 2> $(TABLE_BUILD)/cosim_compile.log || \
	  { cat $(TABLE_BUILD)/cosim_compile.log; exit 1; }

table-synth: $(TABLE_BUILD)/gain_table_cosim.vvp

table-check:
	$(LINT) rtl/gain_table.sv
	$(LINT) -Irtl rtl/gain_table.sv rtl/gain_table_tb.sv --top-module gain_table_tb
	$(LINT) -Irtl rtl/gain_table.sv rtl/gain_table_reset_tb.sv --top-module gain_table_reset_tb
	python3 -m mobius_vane.table_bench --out $(TABLE_BUILD) --strict

# TABLE FLOW
# The kit's stock OpenROAD flow takes the table from its RTL to GDS in
# build/table_flow. The figures of the gain_table_flow bench are then read
# from that run, the flow's picture of the block is written small into doc/,
# and the self-checking testbench and the reset test run on the routed
# netlist with the reset contents.
TABLE_FLOW_BUILD := build/table_flow
TABLE_FLOW_NETLIST := $(TABLE_FLOW_BUILD)/results/ihp-sg13g2/gain_table/base/6_final.v

.PHONY: table-flow
table-flow:
	flow/run.sh $(TABLE_FLOW_BUILD)
	python3 -m mobius_vane.table_flow $(TABLE_FLOW_BUILD) --reuse --picture doc/gain_table_layout.png
	@for testbench in gain_table_tb gain_table_reset_tb; do \
	  $(GATE_SIM) -Irtl -DGATE_LEVEL -o $(TABLE_FLOW_BUILD)/$${testbench}_routed.vvp $(TABLE_FLOW_NETLIST) $(STDCELL_MODELS) \
	    rtl/$$testbench.sv 2> $(TABLE_FLOW_BUILD)/$${testbench}_routed_compile.log || \
	    { cat $(TABLE_FLOW_BUILD)/$${testbench}_routed_compile.log; exit 1; }; \
	  vvp -n $(TABLE_FLOW_BUILD)/$${testbench}_routed.vvp || exit 1; \
	done

# ARRAY BUDGET
# The model bench at one corner, then the scan loss of the model's 32 gains and
# of the specification's limits, e.g. make budget CORNER=ss
MODEL_RUN := build/signoff/mobius_vane.sim.model/spec/model/$(CORNER)

budget: deps gds
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0
	@echo "Scan loss of the model at $(CORNER), from $(MODEL_RUN)/model_sparams.txt:"
	@python3 -m mobius_vane.array_budget $(MODEL_RUN)/model_sparams.txt
	@echo "Scan loss at the specification's limits (8 deg and 2.5 dB RMS):"
	@python3 -m mobius_vane.array_budget --limits

# DATASHEET
# The sign-off runs are made only when their report.json is missing, so an
# existing run is reused. SIGNOFF_BUILD may point at another tree's build
# folder. Each schematic run covers exactly the corners of the rows that it
# serves. A run log holds its command, start time, console output and exit
# status. signoff sim exits with 1 when a row misses, which the schematic view
# does, so the generator judges each log rather than make. The band runs give
# the chain from 57 to 71 GHz in both views of the switches. The compression
# row is read from the schematic configuration's own report, and the VGA's rows
# are on its schematics in the sign-off run, so no schematic run repeats them.
SIGNOFF_BUILD ?= build/signoff
MC_BUILD ?= build
DATASHEET_BUILD := build/datasheet
DATASHEET_JOBS ?= 2
DATASHEET_CORNERS := tt,ss,ss_hot,ff
DATASHEET_SOURCES := $(wildcard circuits/*.spice benches/*.sp model/*) layout/core.py $(wildcard signoff/*.toml)
SIGNOFF_REPORTS := $(addprefix $(SIGNOFF_BUILD)/,mobius_vane/report.json tee_core/report.json \
	pi_core/report.json mobius_vane_merged/report.json mobius_vane_schematic/report.json)
DATASHEET_LOGS := $(addprefix $(DATASHEET_BUILD)/,idle.log schematic.log schematic_typical.log tee_core_schematic.log \
	pi_core_schematic.log band.log band_merged.log)

define datasheet_run
	@mkdir -p $(DATASHEET_BUILD); \
	echo "$(1)"; \
	{ echo "\$$ $(1)"; echo "started $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $@.part; \
	$(1) >> $@.part 2>&1; echo "exit status $$?" >> $@.part; \
	tail -n +3 $@.part; mv $@.part $@
endef

$(SIGNOFF_BUILD)/%/report.json: | deps gds
	signoff run signoff/$*.toml -j $(DATASHEET_JOBS) --out $(SIGNOFF_BUILD)/$* || true
	@test -s $@ || { echo "datasheet: signoff run signoff/$*.toml left no $@" >&2; exit 1; }

$(SIGNOFF_BUILD)/mobius_vane_merged/report.json: | merged

$(DATASHEET_BUILD)/idle.log: $(DATASHEET_SOURCES) | deps gds
	$(call datasheet_run,signoff sim signoff/mobius_vane.toml idle --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_BUILD)/idle)

$(DATASHEET_BUILD)/schematic.log: $(DATASHEET_SOURCES) | deps gds
	$(call datasheet_run,signoff sim signoff/mobius_vane.toml chain switching --corner $(DATASHEET_CORNERS) --schematic --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_BUILD)/schematic)

$(DATASHEET_BUILD)/schematic_typical.log: $(DATASHEET_SOURCES) | deps gds
	$(call datasheet_run,signoff sim signoff/mobius_vane.toml chain idle --corner tt --schematic --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_BUILD)/schematic_typical)

$(DATASHEET_BUILD)/tee_core_schematic.log: $(DATASHEET_SOURCES) | deps gds
	$(call datasheet_run,signoff sim signoff/tee_core.toml tee_group --corner $(DATASHEET_CORNERS) --schematic --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_BUILD)/tee_core_schematic)

$(DATASHEET_BUILD)/pi_core_schematic.log: $(DATASHEET_SOURCES) | deps gds
	$(call datasheet_run,signoff sim signoff/pi_core.toml stage_pi180 stage_pi90 --corner $(DATASHEET_CORNERS) --schematic --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_BUILD)/pi_core_schematic)

$(DATASHEET_BUILD)/band.log: $(DATASHEET_SOURCES) | deps gds
	$(call datasheet_run,signoff sim signoff/mobius_vane.toml chain_band --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_BUILD)/band)

$(DATASHEET_BUILD)/band_merged.log: $(DATASHEET_SOURCES) | deps merged
	$(call datasheet_run,signoff sim signoff/mobius_vane_merged.toml chain_band --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_BUILD)/band_merged)

datasheet-runs: $(SIGNOFF_REPORTS) $(DATASHEET_LOGS)

datasheet: datasheet-runs
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core_picture.py \
	  -rd output=doc/datasheet/core.png
	python3 -m mobius_vane.datasheet --signoff $(SIGNOFF_BUILD) --runs $(DATASHEET_BUILD) --mc $(MC_BUILD) \
	  --output doc/datasheet.md --plots doc/datasheet

# GAIN TABLE
# The chain and the VGA at tt, cascaded as two-ports at 60 GHz. The reset
# contents come from the signed-off view. TABLE_VIEW=merged writes the
# contents that a chip following the merged view gets through the serial port,
# from the chain on the merged netlists. The VGA is the same in both views, so
# vga_sparams always runs on the signed-off configuration, beside the chain.
TABLE_VIEW ?= signed-off
TABLE_RUN := build/table_runs/$(TABLE_VIEW)
TABLE_REVISION = revision $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with local changes')

ifeq ($(TABLE_VIEW),signed-off)
TABLE_CHAIN_CONFIG := $(CONFIG)
TABLE_NETLISTS :=
TABLE_OUTPUT := $(TABLE_RESET)
TABLE_FLAGS :=
else ifeq ($(TABLE_VIEW),merged)
TABLE_CHAIN_CONFIG := signoff/mobius_vane_merged.toml
TABLE_NETLISTS := merged
TABLE_OUTPUT := rtl/gain_table_merged.mem
TABLE_FLAGS := --serial
else
$(error TABLE_VIEW=$(TABLE_VIEW): use TABLE_VIEW=signed-off or TABLE_VIEW=merged)
endif

# The chain runs in the background with its console output in a log, so that
# the two benches share the two simulation slots and their output stays apart.
table: deps gds $(TABLE_NETLISTS)
	@mkdir -p $(TABLE_RUN); \
	chain="signoff sim $(TABLE_CHAIN_CONFIG) chain --corner tt --samples 0 --out $(TABLE_RUN)/chain"; \
	vga="signoff sim $(CONFIG) vga_sparams --corner tt --samples 0 --out $(TABLE_RUN)/vga"; \
	echo "$$chain &"; echo "$$vga"; \
	$$chain > $(TABLE_RUN)/chain.log 2>&1 & chain_job=$$!; \
	$$vga; vga_status=$$?; \
	wait $$chain_job; chain_status=$$?; \
	cat $(TABLE_RUN)/chain.log; \
	test $$chain_status = 0 -a $$vga_status = 0 || \
	  { echo "table: the chain exited with $$chain_status and vga_sparams with $$vga_status"; exit 1; }; \
	python3 -m mobius_vane.gain_table --chain $(TABLE_RUN)/chain/spec/chain/tt \
	  --vga $(TABLE_RUN)/vga/spec/vga_sparams/tt --output $(TABLE_OUTPUT) $(TABLE_FLAGS) \
	  --source "the chain bench of $(TABLE_CHAIN_CONFIG) and the vga_sparams bench of $(CONFIG) at tt, \
	$(TABLE_REVISION)"

# TESTS
test: pytest model-check table-check signoff

pytest: deps
	python3 -m pytest -q tests

signoff: deps gds merged table-synth
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
