# =============================================================================
# Makefile : roamix benches, tests and sign-off
# =============================================================================
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
BLOCKS   := $(wildcard benches/blocks/*.sp)

export PDK := ihp-sg13g2

.PHONY: all kit blocks ssb ft_table stationarity test unit signoff clean

all: kit blocks ssb

# kit and tools
kit:
	@test -d $(KIT)/libs.tech/ngspice/models || { echo "no IHP SG13G2 kit under $(KIT)"; exit 1; }
	@for tool in ngspice signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# one run of each block bench at typical
blocks: kit
	@mkdir -p build/blocks
	@cp $(KIT)/libs.tech/ngspice/.spiceinit build/blocks/
	@for deck in $(BLOCKS); do \
	  name=$$(basename $$deck .sp); \
	  echo "block bench $$name"; \
	  (cd build/blocks && ngspice -b ../../$$deck > $$name.log 2>&1) || { tail -20 build/blocks/$$name.log; exit 1; }; \
	  if grep -E "^(Error|ERROR)|[Ff]atal|[Tt]imestep too small" build/blocks/$$name.log; then exit 1; fi; \
	done

# typical whole-macro bench
ssb: kit
	signoff sim signoff/roamix.toml ssb --corner tt

# current-density table of npn13G2 (writes doc/ft_table.rst)
ft_table: kit
	$(PYTHON) benches/ft_table.py

# two consecutive analysis windows at typical
stationarity: kit
	$(PYTHON) benches/stationarity.py

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: kit
	signoff run signoff/roamix.toml

clean:
	rm -rf build
