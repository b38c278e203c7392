# HELVA flow

CARGO ?= cargo
HELVA := target/release/helva
CORNERS := tt ss ff
LIB_CELLS := inv_2 nand3_1 nor2_4 xnor2_1

.PHONY: all build probe acm extract effort tau nldm liberty lib corner-study test clean

all: probe acm extract effort tau lib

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
	$(HELVA) nldm $(addprefix --corner ,$(CORNERS)) $(addprefix --cell ,$(LIB_CELLS))

# Liberty of the corners that sign-off is given ([liberty] corners in kit/sky130hd.toml), from the tables
# in build/nldm: build/lib/CORNER/cells/CELL.lib, joined into build/lib/CORNER/helva_CORNER.lib
liberty: build
	$(HELVA) lib $(addprefix --cell ,$(LIB_CELLS))

lib: nldm
	$(MAKE) liberty

# Liberty of each corner left out for its kit median, under build/report/CORNER/, judged by sign-off's
# liberty and reference checks in a second configuration, then compares the medians that signoff/pending
# quotes with the study's. Not run by CI: it fails on its median.
corner-study: lib
	$(HELVA) lib --left-out --out build/report $(addprefix --cell ,$(LIB_CELLS))
	signoff run signoff/corner_study.toml --only liberty,reference; status=$$?; \
	$(HELVA) study --report build/signoff/helva-study/report.json && exit $$status

# The effort benches of sign-off simulate the checked extraction, and the tables are measured afresh
test: lib
	$(CARGO) test --release --locked
	signoff run signoff/helva.toml

clean:
	rm -rf build
