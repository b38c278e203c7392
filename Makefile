# HELVA flow

CARGO ?= cargo
HELVA := target/release/helva
CORNERS := tt ss ff
LIB_CELLS := inv_2 nand3_1 nor2_4 xnor2_1

.PHONY: all build probe acm extract effort tau nldm lib test clean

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

lib: nldm

# The effort benches of sign-off simulate the checked extraction, and the tables are measured afresh
test: lib
	$(CARGO) test --release --locked
	signoff run signoff/helva.toml

clean:
	rm -rf build
