PYTHON ?= python3
CORNERS := tt ss ff
CORNER ?= tt
TEMP ?=

ifneq ($(TEMP),)
AT := --at temp=$(TEMP)
endif

.PHONY: gmid tia harmonics blocks crossings mismatch layout extract picture model datasheet test clean

gmid:
	$(PYTHON) gmid/sweep.py
	$(PYTHON) gmid/size.py

# ac, noise and a 35 mhz transient of the whole channel at one corner
tia:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac
	signoff sim signoff/rx.toml ac --corner $(CORNER) --samples 0 $(AT)
	signoff sim signoff/rx.toml noise --corner $(CORNER) --samples 0 $(AT)
	signoff sim signoff/rx.toml thd --corner $(CORNER) --samples 0 $(AT)

# the thd transient with the harmonics of every stage of the signal path, outside ci
harmonics:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac
	signoff sim benches/harmonics.toml harmonics --corner $(CORNER) --samples 0 --out build/harmonics/$(CORNER)

blocks:
	@for corner in $(CORNERS); do \
	  for block in input_select out_switch bus_buffer switch_noise; do \
	    signoff sim benches/blocks/blocks.toml $$block --corner $$corner --samples 0 \
	      --out build/blocks/$$block-$$corner || exit 1; \
	  done; \
	done

CROSSINGS := ss_hot ff_cold ff_hot_low_supply sf_hot fs_cold ss_hot_passives_low ff_cold_passives_high

# the whole channel at the crossings, outside ci
crossings:
	@for corner in $(CROSSINGS); do \
	  for bench in ac thd noise function; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench-$$corner || exit 1; \
	  done; \
	done

MISMATCH_SAMPLES := 40

# the thd and ac benches over a longer fixed-seed mismatch run at ss and ff, outside ci
mismatch:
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

layout:
	@for block in $(DRAWN); do $(PYTHON) layout/$$block.py || exit 1; done

# magic's netlist of each block, and a copy with its parallel fingers merged for the channel
extract: layout
	@for block in $(DRAWN); do \
	  signoff extract signoff/$$block.toml || exit 1; \
	  $(PYTHON) -m spurfree.merge build/extracted/$$block.spice --layout build/layout/$$block.gds \
	    --out build/extracted/$$block.merged.spice || exit 1; \
	done

# doc/BLOCK_layout.png, with the klayout module of the kit's python
picture: layout
	@for block in $(DRAWN); do $(PYTHON_EXE) layout/plot.py $$block || exit 1; done

# the model bench at each corner, in parallel, then the long records of each model
model:
	@pids=""; for corner in $(CORNERS); do \
	  signoff sim signoff/rx.toml model --corner $$corner --samples 0 --out build/model/$$corner \
	    > build/model-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do cat build/model-$$corner.log; done; exit $$status
	$(PYTHON) -m spurfree.records build/model

# doc/datasheet.rst and its plots, from make test's signoff run, make model and make mismatch
datasheet:
	$(PYTHON) -m spurfree.datasheet --run build/signoff/rx --model build/model --mismatch build/mismatch --doc doc

test:
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
