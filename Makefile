# medley-gain build and checks

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq gmid layout layout-plot signoff test pytest cm-sweep clean

all: seq signoff

# compile the sequencer for Icarus and ngspice's d_cosim
seq: build/vga_seq.vvp

build/vga_seq.vvp: rtl/vga_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# drawn core, through KLayout's Python, which carries the kit's PCells
layout:
	@mkdir -p build
	$(LAYOUT_PYTHON) layout/vga_core.py build/vga_core.gds

# picture of the drawn core for the documents
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/vga_core.gds doc/vga_core_layout.png

# gm/ID and delay tables of the kit
gmid:
	$(PYTHON) scripts/gmid.py --corners tt ss_cold ss_hot ff_cold ff_hot

# main job: sign-off of every configuration
signoff: seq layout
	@for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config || exit 1; \
	done

# gain bench at the ends of the input common-mode range, outside CI
# Each level runs in a copy of the tracked files with the bench's 0.65 V replaced. Both levels
# run even when a row misses, and the target then fails.
cm-sweep:
	@status=0; for cm in 0.60 0.70; do \
	  copy=build/cm-sweep/cm$$cm; \
	  rm -rf $$copy && mkdir -p $$copy; \
	  git ls-files -z | xargs -0 cp --parents -t $$copy; \
	  sed -i "s/ 0.65 ac / $$cm ac /" $$copy/benches/gain.sp; \
	  grep -q " $$cm ac " $$copy/benches/gain.sp || exit 1; \
	  echo "cm-sweep: input common mode $$cm V"; \
	  $(MAKE) --no-print-directory -C $$copy layout || exit 1; \
	  (cd $$copy && signoff sim signoff/vga.toml gain --corner tt) || status=1; \
	done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# test command: unit tests, then every sign-off configuration
test: seq pytest signoff

clean:
	rm -rf build spec
