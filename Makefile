# =============================================================================
# Makefile  SAWRAM build, benches and sign-off
# =============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF  ?= signoff
CONFIG   := signoff/sawram.toml
DRAWN    := signoff/tile2x4.toml signoff/pswitch.toml signoff/ctrldrv.toml signoff/precharge.toml signoff/wdriver.toml \
            signoff/senseamp.toml signoff/column_slice.toml
CORNER   ?= tt
JOBS     ?= $(shell nproc)
# one slot a core, so that each run's wall time is its CPU time
SIGNOFF_JOBS ?= $(JOBS)

include Makefile.rtl

# -----------------------------------------------------------------------------
# build
# -----------------------------------------------------------------------------
GENERATED_DESIGN := design/tile2x4.sp design/array16x16.sp design/sawram.sp bench/array_ic.inc bench/macro_ic.inc
GENERATED_BENCH  := bench/rw.sp bench/access.sp bench/power.sp bench/retention.sp bench/standby.sp \
                    $(foreach deck,rw_random retention_random standby_random,bench/robust/$(deck).sp bench/robust/$(deck)_default.sp)

.PHONY: all netlists benches typ check test signoff pending rails rw-mismatch robust block clean

all: netlists benches rtl layout

netlists: $(GENERATED_DESIGN)

$(GENERATED_DESIGN) &: design/gen_regular.py
	$(PYTHON) design/gen_regular.py

benches: $(GENERATED_BENCH)

$(GENERATED_BENCH) &: sawram/patterns.py
	$(PYTHON) -m sawram.patterns

# drawn blocks, one GDS each in build/layout
.PHONY: layout pictures
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

# the datasheet's layout pictures, doc/layout-*.png
pictures: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pictures.py

# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
# the whole macro writing and reading at the typical corner
typ: all
	$(SIGNOFF) sim $(CONFIG) rw --corner tt --out build/typ

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, even after one fails, and the target fails if any
# did. The second line of 'times' is the CPU time of the whole sign-off run.
signoff: all
	@status=0; for config in $(DRAWN) $(CONFIG); do \
	    $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || status=1; \
	done; echo "sign-off CPU time (user, system):"; times; exit $$status

pending:
	@echo "signoff/pending:"
	@sed -e 's/^/  /' signoff/pending

check: all test pending signoff

# -----------------------------------------------------------------------------
# design sweeps, recorded in doc/
# -----------------------------------------------------------------------------
rails:
	$(PYTHON) -m sawram.rails --out build/rails --jobs $(JOBS)
	$(PYTHON) -m sawram.contour build/rails/rails.csv doc/rails-contour.png

# rw with 40 mismatch samples at tt, about 40 runs of the whole macro
rw-mismatch: all
	$(SIGNOFF) sim $(CONFIG) rw --corner tt --samples 40 -j $(JOBS) --out build/rw-mismatch

# the robustness set of the long decks' settings: seeded random stimuli at
# every corner of their kind, under those settings and under ngspice's default
# tolerances (doc/ci-options.rst, section 10); about 900 core-minutes
ROBUST_CORNERS := tt,slow_cold,fast_hot,sf_hot,fs_hot
STANDBY_CORNERS := tt,slow_cold,fast_hot
robust: all
	$(SIGNOFF) sim signoff/robust.toml rw_random retention_random --corner $(ROBUST_CORNERS) -j $(JOBS) --out build/robust/settings
	$(SIGNOFF) sim signoff/robust.toml standby_random --corner $(STANDBY_CORNERS) --at temp=85 -j $(JOBS) --out build/robust/standby
	$(SIGNOFF) sim signoff/robust.toml rw_random_default retention_random_default --corner $(ROBUST_CORNERS) -j $(JOBS) --out build/robust/default
	$(SIGNOFF) sim signoff/robust.toml standby_random_default --corner $(STANDBY_CORNERS) --at temp=85 -j $(JOBS) --out build/robust/standby_default

# the sequencer as kit cells, from the flow's routed netlist; kept out of all,
# since the flow takes about 15 minutes
SEQ_GATES := build/seq_flow/results/ihp-sg13g2/sawram_seq/base/6_final.v
.PHONY: seqgates
seqgates:
	$(PYTHON) flow/seq_flow.py
	$(PYTHON) design/gen_seqgates.py --verilog $(SEQ_GATES)

# one block bench at a corner: make block BENCH=blk_ctrldrv CORNER=slow_cold
block: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/$(BENCH)-$(CORNER)

clean:
	rm -rf build
