# HELVA flow

CARGO ?= cargo
HELVA := target/release/helva
CORNERS := tt ss ff

.PHONY: all build probe acm test clean

all: probe acm

build:
	$(CARGO) build --release --locked

probe: build
	$(HELVA) probe $(addprefix --corner ,$(CORNERS))

acm: build
	$(HELVA) acm

test: build
	$(CARGO) test --release --locked
	signoff run signoff/helva.toml

clean:
	rm -rf build
