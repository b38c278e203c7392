# HELVA flow

CARGO ?= cargo
HELVA := target/release/helva
CORNERS := tt ss ff

.PHONY: all build probe acm extract effort tau test clean

all: probe acm extract effort tau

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

# The effort benches of sign-off simulate the checked extraction, so it is made first
test: extract
	$(CARGO) test --release --locked
	signoff run signoff/helva.toml

clean:
	rm -rf build
