# medley-gain build and checks

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq model gmid layout layout-plot plots flow signoff test pytest crossings im3-transistors nodesets clean

all: seq model signoff

# compile the sequencer for Icarus and ngspice's d_cosim
seq: build/vga_seq.vvp

build/vga_seq.vvp: rtl/vga_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# behavioural model for ngspice
model: build/vga.osdi

build/vga.osdi: model/vga.va
	@mkdir -p build
	openvaf $< -o $@

# drawn core, through KLayout's Python, which carries the kit's PCells
layout:
	@mkdir -p build
	$(LAYOUT_PYTHON) layout/vga_core.py build/vga_core.gds

# picture of the drawn core for the documents
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/vga_core.gds doc/vga_core_layout.png

# datasheet plots from the last whole run, named by RUN
plots:
	$(PYTHON) scripts/plots.py --run "$(RUN)"

# sequencer through the kit's stock OpenROAD flow, into build/flow
flow:
	bash scripts/flow.sh

# node sets of the enabled analog top and of its open copy in the stability bench, from its
# operating points at the two cold corners
nodesets: seq layout
	@for corner in ss_cold ff_cold; do \
	  signoff sim benches/nodesets.toml op_levels --corner $$corner --out build/nodesets/$$corner || exit 1; \
	done
	$(PYTHON) scripts/nodesets.py build/nodesets/ss_cold/spec/op_levels/ss_cold/op_levels.txt \
	  build/nodesets/ff_cold/spec/op_levels/ff_cold/op_levels.txt benches/nodesets.inc \
	  benches/nodesets_open.inc

# gm/ID and delay tables of the kit
gmid:
	$(PYTHON) scripts/gmid.py --corners tt ss_cold ss_hot ff_cold ff_hot

# main job: sign-off of every configuration
signoff: seq model layout
	@for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config || exit 1; \
	done

# corner crossings and input common-mode ends, outside CI
# Every block's shortest bench runs at the four crossings of benches/crossings.toml, then the
# gain and headroom benches run at ss_cold and ff_hot with the input common mode at 0.60 and
# 0.70 V, each level in a copy of the tracked files with the benches' 0.65 V replaced. Every
# run goes ahead even when one misses, and the target then fails.
crossings: seq layout
	@mkdir -p build/crossings; status=0; \
	for corner in ff_wcs_hot ss_bcs_cold ss_bcs_lv_cold ss_bcs_lv_hot; do \
	  for bench in startup headroom ac gain; do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      > build/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	    grep "^$$bench $$corner" build/crossings/$$bench-$$corner.log || status=1; \
	  done; \
	done; \
	for cm in 0.60 0.70; do \
	  copy=build/crossings/cm$$cm; \
	  rm -rf $$copy && mkdir -p $$copy; \
	  git ls-files -z | xargs -0 cp --parents -t $$copy; \
	  $(MAKE) --no-print-directory -C $$copy layout > /dev/null || exit 1; \
	  for bench in gain headroom; do \
	    sed -i "s/ 0.65 ac / $$cm ac /" $$copy/benches/$$bench.sp; \
	    grep -q " $$cm ac " $$copy/benches/$$bench.sp || exit 1; \
	    for corner in ss_cold ff_hot; do \
	      echo "crossings: $$bench at $$corner, input common mode $$cm V"; \
	      (cd $$copy && signoff sim signoff/vga.toml $$bench --corner $$corner --samples 0) \
	        > build/crossings/$$bench-$$corner-cm$$cm.log 2>&1 || status=1; \
	      grep "^$$bench $$corner" build/crossings/$$bench-$$corner-cm$$cm.log || status=1; \
	    done; \
	  done; \
	done; exit $$status

# two-tone record of the whole top on transistors at tt, outside CI
# The model's im3 bench runs first, and its run folder's header and netlist then serve the
# transistor run, which takes about 3 minutes.
im3-transistors: seq model layout
	signoff sim signoff/vga.toml im3 --corner tt --out build/im3
	SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt $(PYTHON) benches/im3.py --transistors build/im3/spec/im3/tt

# decks behind the recorded notes, outside CI
# Each runs a bench of benches/records.toml on the drawn core's extraction and prints its
# figures. The capacitor sweep substitutes the neutralisation and degeneration squares in a copy
# of the extracted core for each pair of sizes, two pairs at a time.
SWEEP_NEUTRALISATION ?= 4 4.5 5 5.5
SWEEP_DEGENERATION ?= 20 24 26 28 30
SWEEP_CORNERS ?= ss_cold,ss_hot,ff_cold,ff_hot
.PHONY: capacitor-sweep pd-blocks p1db-fft s1-servo

capacitor-sweep:
	$(PYTHON) scripts/capacitor_sweep.py --neutralisation $(SWEEP_NEUTRALISATION) \
	  --degeneration $(SWEEP_DEGENERATION) --corners $(SWEEP_CORNERS) \
	  --out build/capacitors

pd-blocks: layout
	signoff sim benches/records.toml pd_blocks --corner ff_hot --samples 0 --out build/records/pd_blocks

p1db-fft: layout
	signoff sim benches/records.toml p1db_fft --corner tt --samples 0 --out build/records/p1db_fft

# Every corner runs even when one misses, and the target then fails.
s1-servo: layout
	@mkdir -p build/records; status=0; \
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  echo "s1-servo: $$corner"; \
	  signoff sim benches/records.toml s1_servo --corner $$corner --samples 0 \
	    --out build/records/s1_servo-$$corner > build/records/s1_servo-$$corner.log 2>&1 || status=1; \
	  grep "^s1_servo $$corner" build/records/s1_servo-$$corner.log || status=1; \
	done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# test command: unit tests, then every sign-off configuration
test: seq pytest signoff

clean:
	rm -rf build spec
