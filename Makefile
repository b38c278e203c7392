# HELVA flow

CARGO ?= cargo
HELVA := target/release/helva
CORNERS := tt ss ff

# Cells whose tables are measured at every corner, and cells measured at the signed corners alone
# ([liberty] corners in kit/sky130hd.toml). CI's sample (SAMPLE=ci) measures inv_2 and nand3_1 at every
# corner and xnor2_1, nor2_4 and a21oi_2 at the signed corners alone, so its signed library holds five
# cells, and sign-off's sample=ci variant judges those five; make signoff runs the six everywhere.
SAMPLE ?= full
CELLS_full := inv_2 nand3_1 nor2_4 a21oi_2 mux2i_1 xnor2_1
SIGNED_CELLS_full :=
CELLS_ci := inv_2 nand3_1
SIGNED_CELLS_ci := xnor2_1 nor2_4 a21oi_2
TABLE_CELLS := $(CELLS_$(SAMPLE))
SIGNED_CELLS := $(SIGNED_CELLS_$(SAMPLE))
LIB_CELLS := $(TABLE_CELLS) $(SIGNED_CELLS)

# Path cases under tests/cases/paths and the cells that they use: the six cells' cases and CI's, which
# use only the cells that CI measures at every corner
CASES_full := no_inv_2 no_nand3_1 no_nor2_4 no_a21oi_2 no_mux2i_1 no_xnor2_1 ci_a ci_b
CASES_ci := ci_a ci_b
PATH_CASES := $(CASES_$(SAMPLE))
PATH_CELLS := $(CELLS_$(SAMPLE))
ifeq ($(TABLE_CELLS),)
$(error SAMPLE is $(SAMPLE); it must be full or ci)
endif

.PHONY: all build probe acm extract effort tau nldm liberty lib unseen paths corner-study test signoff clean

all: probe acm extract effort tau lib paths

build:
	$(CARGO) build --release --locked

probe: build
	$(HELVA) probe $(addprefix --corner ,$(CORNERS))

acm: build
	$(HELVA) acm

extract: build
	$(HELVA) extract --check

effort: extract
	$(HELVA) effort $(addprefix --corner ,$(CORNERS))

# The explanation runs the probe and inv_2's sweep itself, which the cache serves after probe and effort
tau: extract
	$(HELVA) tau

# Tables of the library's cells at every corner, whether or not the corner is signed
nldm: extract
	$(HELVA) nldm $(addprefix --corner ,$(CORNERS)) $(addprefix --cell ,$(TABLE_CELLS)) $(addprefix --signed-cell ,$(SIGNED_CELLS))

# Liberty of the corners that sign-off is given ([liberty] corners in kit/sky130hd.toml), from the tables
# in build/nldm: build/lib/CORNER/cells/CELL.lib, joined into build/lib/CORNER/helva_CORNER.lib; and of
# each corner left out for its kit median, from the same tables and for the path stage, under
# build/paths/lib/CORNER/ (no simulation)
liberty: build
	$(HELVA) lib $(addprefix --cell ,$(LIB_CELLS))
	$(HELVA) lib --left-out --out build/paths/lib $(addprefix --cell ,$(TABLE_CELLS))

lib: nldm
	$(MAKE) liberty

# The unseen-point gate at every corner, from the tables that make lib wrote: the worst lattice error
# over its bound per corner, with its point
unseen: build
	$(HELVA) unseen $(addprefix --corner ,$(CORNERS)) $(addprefix --cell ,$(TABLE_CELLS)) $(addprefix --signed-cell ,$(SIGNED_CELLS))

# The path cases at every corner: the effort table of their cells, then each case timed by ngspice, by
# OpenSTA with HELVA's and the kit's library, and by the effort model, in build/paths/CORNER.csv
paths: lib
	$(HELVA) effort $(addprefix --corner ,$(CORNERS)) $(addprefix --cell ,$(PATH_CELLS))
	$(HELVA) paths $(addprefix --corner ,$(CORNERS)) $(addprefix --case ,$(PATH_CASES))

# Liberty of each corner left out for its kit median, under build/report/CORNER/, with alu4 mapped onto
# it, judged by sign-off's liberty and reference checks in a second configuration, then compares the
# medians that signoff/pending quotes with the study's. A failed mapping fails the target after the
# medians. Not run by CI: it fails on its median.
corner-study: lib
	$(HELVA) lib --left-out --out build/report $(addprefix --cell ,$(LIB_CELLS))
	$(HELVA) map --left-out --out build/report; mapped=$$?; \
	signoff run signoff/corner_study.toml --only liberty,reference; status=$$?; \
	$(HELVA) study --report build/signoff/helva-study/report.json && exit $$((status || mapped))

# CI: the sample's tables, its Liberty and its path cases measured afresh, the tests, and sign-off's
# sample variant, whose effort benches simulate the checked extraction; the unseen-point gate's worst
# points are printed after sign-off, whatever its verdict
test: build
	$(MAKE) paths SAMPLE=ci
	$(CARGO) test --release --locked
	signoff run signoff/helva.toml -D sample=ci; status=$$?; \
	$(MAKE) --no-print-directory unseen SAMPLE=ci || status=1; exit $$status

# The six cells: tables, Liberty and every path case, the tests with those that need the six cells'
# tables at every corner, and sign-off's whole run, whose printed report is kept as
# doc/results/signoff.txt under a line that names the commit, read before the report is rewritten
signoff: paths
	$(CARGO) test --release --locked
	$(CARGO) test --release --locked --test paths_cases -- --ignored
	mkdir -p build/signoff
	commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	signoff run signoff/helva.toml | tee build/signoff/full.txt; status=$${PIPESTATUS[0]}; \
	{ echo "Printed by signoff run signoff/helva.toml in make signoff at commit $$commit, $$(nproc) cores"; \
	cat build/signoff/full.txt; } > doc/results/signoff.txt; exit $$status

# Sign-off's report goes through tee for the doc copy, and the recipe needs bash for it
signoff: SHELL := /bin/bash

clean:
	rm -rf build
