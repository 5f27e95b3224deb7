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

.PHONY: deps sparams phase-error stage test pytest signoff gds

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
