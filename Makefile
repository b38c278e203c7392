# HELVA flow

CARGO ?= cargo
HELVA := target/release/helva
CORNERS := tt ss ff

.PHONY: all build probe acm extract test clean

all: probe acm extract

build:
	$(CARGO) build --release --locked

probe: build
	$(HELVA) probe $(addprefix --corner ,$(CORNERS))

acm: build
	$(HELVA) acm

extract: build
	$(HELVA) extract --check

test: build
	$(CARGO) test --release --locked
	signoff run signoff/helva.toml

clean:
	rm -rf build
