# =============================================================================
# Makefile : roamix benches, tests and sign-off
# =============================================================================
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
BLOCKS   := $(wildcard benches/blocks/*.sp)

export PDK := ihp-sg13g2

.PHONY: all kit blocks ssb model records record_model record_power record_map record_yield quadseeds attribution ft_table stationarity layout layout_png extract crossed figures test unit signoff clean

all: kit blocks ssb

# kit and tools
kit:
	@test -d $(KIT)/libs.tech/ngspice/models || { echo "no IHP SG13G2 kit under $(KIT)"; exit 1; }
	@for tool in ngspice openvaf signoff $(PYTHON); do \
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
ssb: kit extract
	signoff sim signoff/roamix.toml ssb --corner tt

# quadrature error of the core over 20 mismatch seeds at typical, 10.5 GHz
QUADSEEDS := build/quadseeds
quadseeds: kit extract
	signoff sim signoff/roamix.toml divide --corner tt --samples 20 --at fin=10.5e9 --out $(QUADSEEDS)
	@awk -F, '$$1 == "quadrature_error" { print $$2 ": " $$3 " " $$4; n++ } END { if (!n) exit 1 }' $(QUADSEEDS)/spec/values.csv

# LO phase error of tt seed 3, HBT group by group
attribution: kit
	signoff sim signoff/roamix.toml divide --schematic --corner tt --samples 3 --at fin=10.5e9 --out build/attribution
	cd benches && $(PYTHON) attribute.py ../build/attribution/spec/divide/tt_fin_10500000000.0_sample_3 ../build/attribution/groups

# Verilog-A model, compiled for ngspice
model: build/model/roamix.osdi

build/model/roamix.osdi: model/roamix.va
	@mkdir -p build/model
	openvaf $< -o $@

# records on the model, outside CI (write doc/records/*.txt)
RECORDS := build/records
records: record_power record_map record_yield

record_model: kit extract model
	signoff sim signoff/roamix.toml model -j 3 --out $(RECORDS)/model

record_power: record_model
	$(PYTHON) benches/records.py power $(RECORDS) doc/records/power_sweep.txt

record_map: record_model
	$(PYTHON) benches/records.py map $(RECORDS) doc/records/trim_map.txt

record_yield: record_model
	signoff sim signoff/roamix.toml trim --corner tt --samples 2 -j 2 --out $(RECORDS)/trim
	$(PYTHON) benches/records.py yield $(RECORDS) doc/records/trim_yield.txt

# current-density table of npn13G2 (writes doc/ft_table.rst)
ft_table: kit
	$(PYTHON) benches/ft_table.py

# two consecutive analysis windows at typical
stationarity: kit
	$(PYTHON) benches/stationarity.py

# drawn LO core (writes build/layout/roamix_core.gds)
layout:
	$(PYTHON) layout/roamix_core.py

# picture of the drawn core for the documents
layout_png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/roamix_core.gds -rd png=doc/roamix_core_layout.png

# extracted core, its MOS fingers merged (build/extracted/roamix_core_reduced.spice)
extract: layout
	signoff extract -D core_netlist= signoff/core.toml roamix_core
	$(PYTHON) layout/reduce.py build/extracted/roamix_core.spice build/extracted/roamix_core_reduced.spice

# each block's shortest bench at the crossed corners, outside CI
CROSSED       := startup biasloop pdcurrent divide trimstep ssb
CROSS_CORNERS := slow_cold_high fast_hot_low slow_active_fast_passive fast_active_slow_passive
crossed: kit extract
	@mkdir -p build/crossed
	@for corner in $(CROSS_CORNERS); do \
	  echo "corner $$corner"; \
	  signoff sim benches/crossed.toml $(CROSSED) --corner $$corner --samples 0 \
	    --out build/crossed/$$corner > build/crossed/$$corner.log 2>&1; \
	  grep -E '^row' build/crossed/$$corner.log || { tail -5 build/crossed/$$corner.log; exit 1; }; \
	done

# datasheet figures from their own runs (writes doc/figures/*.png)
FIGURES := build/figures
figures: kit extract
	signoff sim signoff/roamix.toml ssb --corner tt -j 1 --out $(FIGURES)/ssb
	signoff sim signoff/roamix.toml wakeup --corner tt -j 2 --out $(FIGURES)/wakeup
	signoff sim signoff/roamix.toml divide --corner tt --samples 20 --at fin=10.5e9 -j 2 --out $(FIGURES)/quadseeds
	$(PYTHON) benches/figures.py $(FIGURES)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: kit extract model
	signoff run signoff/core.toml
	signoff run signoff/roamix.toml

clean:
	rm -rf build
