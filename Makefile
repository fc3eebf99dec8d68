VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNERS := tt ss ff
CORNER ?= tt
TEMP ?=

CHECK_CORNER = case " $(CORNERS) " in *" $(CORNER) "*) ;; \
  *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac

ifneq ($(TEMP),)
AT := --at temp=$(TEMP)
endif

.PHONY: gmid tia harmonics supply blocks crossings mismatch layout extract wires abstract picture model datasheet test clean

# the pinned packages, and the channel's benches, which simulate the merged extractions
# signoff's posts run python3, so the environment goes first on the path
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
ENVIRONMENT := $(VENV)/ready
EXTRACTED := build/extracted/ready

$(ENVIRONMENT): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

gmid: $(ENVIRONMENT)
	$(PYTHON) gmid/sweep.py
	$(PYTHON) gmid/size.py

# ac, noise and a 35 mhz transient of the whole channel at one corner
tia: $(EXTRACTED)
	@$(CHECK_CORNER)
	signoff sim signoff/rx.toml ac --corner $(CORNER) --samples 0 $(AT)
	signoff sim signoff/rx.toml noise --corner $(CORNER) --samples 0 $(AT)
	signoff sim signoff/rx.toml thd --corner $(CORNER) --samples 0 $(AT)

# the thd transient with the harmonics of every stage of the signal path, outside ci
harmonics: $(EXTRACTED)
	@$(CHECK_CORNER)
	signoff sim benches/harmonics.toml harmonics --corner $(CORNER) --samples 0 --out build/harmonics/$(CORNER)

# each device group's share of the supply figure at the bus, against the whole channel's, outside ci;
# signoff sim exits 1 on a missed row (psr_band is pending), so only a whole run with no log
# stops it there, and the table then fails on any figure that the log lacks
supply: $(EXTRACTED)
	@$(CHECK_CORNER)
	rm -rf build/supply/$(CORNER)
	signoff sim signoff/rx.toml supply --corner $(CORNER) --samples 0 --out build/supply/$(CORNER)/whole \
	  || test -s build/supply/$(CORNER)/whole/spec/supply/$(CORNER)/run.log
	$(PYTHON) -m spurfree.supply split --extracted build/extracted --channel circuits/rx_channel.spice --out build/supply
	signoff sim benches/supply_trace.toml supply_trace --corner $(CORNER) --samples 0 --out build/supply/$(CORNER)/groups
	$(PYTHON) -m spurfree.supply table --whole build/supply/$(CORNER)/whole/spec/supply/$(CORNER)/run.log \
	  --groups build/supply/$(CORNER)/groups/spec/supply_trace/$(CORNER)

blocks: $(ENVIRONMENT)
	@for corner in $(CORNERS); do \
	  for block in input_select out_switch bus_buffer switch_noise; do \
	    signoff sim benches/blocks/blocks.toml $$block --corner $$corner --samples 0 \
	      --out build/blocks/$$block-$$corner || exit 1; \
	  done; \
	done

CROSSINGS := ss_hot ff_cold ff_hot_low_supply sf_hot fs_cold ss_hot_passives_low ff_cold_passives_high

# the whole channel at the crossings, outside ci
crossings: $(EXTRACTED)
	@for corner in $(CROSSINGS); do \
	  for bench in ac thd noise function; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench-$$corner || exit 1; \
	  done; \
	done

MISMATCH_SAMPLES := 40

# the thd and ac benches over a longer fixed-seed mismatch run at ss and ff, outside ci
mismatch: $(EXTRACTED)
	@for corner in ss ff; do \
	  for bench in thd ac; do \
	    rm -rf build/mismatch/$$bench-$$corner; \
	    signoff sim signoff/rx.toml $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) \
	      --out build/mismatch/$$bench-$$corner > build/mismatch-$$bench-$$corner.log 2>&1 \
	      || { cat build/mismatch-$$bench-$$corner.log; exit 1; }; \
	  done; \
	done
	$(PYTHON) -m spurfree.mismatch build/mismatch

DRAWN := input_select tia_core bias bus_buffer out_switch

# the five blocks, then the channel that places them
layout: $(ENVIRONMENT) build/lvs/rx_channel.spice
	@for block in $(DRAWN); do $(PYTHON) layout/$$block.py || exit 1; done
	$(PYTHON) layout/rx_channel.py

# the channel's netlist for lvs, without the wire and well capacitors, as
# signoff's lvs fails on ideal elements
build/lvs/rx_channel.spice: circuits/rx_channel.spice
	@mkdir -p $(@D)
	grep -v '^[cC]' $< > $@

# magic's netlist of each block, and a copy with its parallel fingers merged for the channel
extract: layout
	@for block in $(DRAWN); do \
	  signoff extract signoff/$$block.toml || exit 1; \
	  $(PYTHON) -m spurfree.merge build/extracted/$$block.spice --layout build/layout/$$block.gds \
	    --out build/extracted/$$block.merged.spice || exit 1; \
	done
	@touch $(EXTRACTED)

# the drawn channel, flat, apart from its blocks: a fault planted in a block is drawn and
# extracted on its own, and may short to the channel's wiring over it
CHANNEL := build/extracted/rx_channel.merged.spice

$(CHANNEL): $(EXTRACTED) circuits/rx_channel.spice signoff/rx_channel.toml build/lvs/rx_channel.spice
	signoff extract signoff/rx_channel.toml rx_channel -D merged=
	$(PYTHON) -m spurfree.merge build/extracted/rx_channel.spice --layout build/layout/rx_channel.gds \
	  --out $@

# the wire section of circuits/rx_channel.spice, from the channel's extraction less its blocks'
wires: $(CHANNEL)
	$(PYTHON) -m spurfree.wires build/extracted/rx_channel.spice --channel circuits/rx_channel.spice \
	  $(DRAWN:%=--block build/extracted/%.spice)

# drawn and extracted again only when a block's drawing, netlist or configuration changed
$(EXTRACTED): $(ENVIRONMENT) $(wildcard layout/*.py) $(DRAWN:%=circuits/%.spice) $(DRAWN:%=signoff/%.toml)
	$(MAKE) --no-print-directory extract

CELL ?= rx_channel
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# build/abstract/CELL.lef for placing the drawn cell, with magic's log beside it
abstract: $(CHANNEL)
	@mkdir -p build/abstract
	@CELL=$(CELL) GDS=build/layout/$(CELL).gds NETLIST=circuits/$(CELL).spice LEF=build/abstract/$(CELL).lef \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/abstract.tcl < /dev/null > build/abstract/$(CELL).log 2>&1 \
	  || { cat build/abstract/$(CELL).log; exit 1; }
	@grep '^wrote ' build/abstract/$(CELL).log

# doc/BLOCK_layout.png and doc/rx_channel_layout.png, with the klayout module of the kit's python
picture: layout
	@for block in $(DRAWN) rx_channel; do $(PYTHON_EXE) layout/plot.py $$block || exit 1; done

# the model bench at each corner, in parallel, then the long records of each model
model: $(EXTRACTED)
	@pids=""; for corner in $(CORNERS); do \
	  signoff sim signoff/rx.toml model --corner $$corner --samples 0 --out build/model/$$corner \
	    > build/model-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do cat build/model-$$corner.log; done; exit $$status
	$(PYTHON) -m spurfree.records build/model

# doc/datasheet.rst and its plots, from make test's signoff run, make model and make mismatch
datasheet: $(ENVIRONMENT)
	$(PYTHON) -m spurfree.datasheet --run build/signoff/rx --model build/model --mismatch build/mismatch --doc doc

test: $(CHANNEL) abstract
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
