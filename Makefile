# =============================================================================
# Makefile : roamix benches, tests and sign-off
# =============================================================================
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
BLOCKS     := $(wildcard benches/blocks/*.sp)

export PDK := ihp-sg13g2
export PYTHON_EXE

# one BLAS thread for the unit tests too, as every bench and study sets its own
export OPENBLAS_NUM_THREADS := 1

.PHONY: all python kit blocks ssb model records record_model record_power record_map record_yield quadseeds attribution ft_table stationarity floor floor_step burst cm_range mid_gain layout layout_png extract crossed figures spurs test unit signoff clean

all: kit blocks ssb

# Python packages
# Each line of requirements.txt is a distribution name with an optional
# least version. The distribution names are also the module names, so the
# check needs no table.
define PYTHON_CHECK
import importlib.metadata as metadata, re

def release(text):
    return tuple(int(part) for part in re.findall(r"[0-9]+", text)[:3])

missing = []
for line in open("requirements.txt"):
    match = re.match(r"\s*([A-Za-z0-9_.-]+)\s*(?:>=\s*([0-9.]+))?", line)
    if not match:
        continue
    name, least = match.groups()
    try:
        version = metadata.version(name)
    except metadata.PackageNotFoundError:
        missing.append(name)
        continue
    if least and release(version) < release(least):
        missing.append(f"{name}>={least} (has {version})")
print(", ".join(missing))
endef
export PYTHON_CHECK

# signoff starts the benches with the python3 on PATH, so that one must hold
# the packages too. It is checked, not installed into, when it is not $(PYTHON).
python:
	@command -v $(PYTHON) >/dev/null || { echo "missing tool: $(PYTHON)"; exit 1; }
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "$(PYTHON) is older than Python 3.11"; exit 1; }
	@missing=$$($(PYTHON) -c "$$PYTHON_CHECK") || exit 1; \
	if [ -n "$$missing" ]; then \
	  echo "$(PYTHON) lacks $$missing: installing requirements.txt"; \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt || { \
	    echo "could not install $$missing into $(PYTHON); run: $(PYTHON) -m pip install -r requirements.txt"; \
	    echo "or, where that Python is the system's: python3 -m venv ENV && . ENV/bin/activate && make"; \
	    exit 1; }; \
	fi
	@command -v python3 >/dev/null || { echo "missing tool: python3 (signoff runs the benches with it)"; exit 1; }
	@if [ "$$(python3 -c 'import sys; print(sys.prefix)')" != "$$($(PYTHON) -c 'import sys; print(sys.prefix)')" ]; then \
	  missing=$$(python3 -c "$$PYTHON_CHECK") || exit 1; \
	  if [ -n "$$missing" ]; then \
	    echo "python3 on PATH ($$(command -v python3)) lacks $$missing, and signoff runs the benches with it;"; \
	    echo "activate the environment of $(PYTHON), or run: python3 -m pip install -r requirements.txt"; \
	    exit 1; \
	  fi; \
	fi

# kit and tools
kit: python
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
	signoff sim signoff/core.toml divide --corner tt --samples 20 --at fin=10.5e9 --out $(QUADSEEDS)
	@awk -F, '$$1 == "quadrature_error" { print $$2 ": " $$3 " " $$4; n++ } END { if (!n) exit 1 }' $(QUADSEEDS)/spec/values.csv

# LO phase error of tt seed 3, HBT group by group
attribution: kit
	signoff sim signoff/roamix.toml divide --schematic --corner tt --samples 3 --at fin=10.5e9 --out build/attribution
	$(PYTHON) studies/attribute.py build/attribution/spec/divide/tt_fin_10500000000.0_sample_3 build/attribution/groups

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
	$(PYTHON) studies/records.py power $(RECORDS) doc/records/power_sweep.txt

record_map: record_model
	$(PYTHON) studies/records.py map $(RECORDS) doc/records/trim_map.txt

record_yield: record_model
	signoff sim signoff/roamix.toml trimstep --corner tt --samples 5 -j 2 --out $(RECORDS)/trimstep
	signoff sim signoff/roamix.toml trim --corner tt --samples 2 -j 2 --out $(RECORDS)/trim
	$(PYTHON) studies/records.py yield $(RECORDS) doc/records/trim_yield.txt

# current-density table of npn13G2 (writes doc/ft_table.rst)
ft_table: kit
	$(PYTHON) studies/ft_table.py

# two consecutive analysis windows at typical
stationarity: kit
	$(PYTHON) studies/stationarity.py

# settling floor of the suppression readings, outside CI (writes doc/floors.csv)
FLOOR := build/floor
floor: kit extract
	signoff sim studies/floor.toml floor --corner tt --samples 5 -j 4 --out $(FLOOR)/tt
	signoff sim studies/floor.toml floor --corner slow_cold --samples 3 -j 3 --out $(FLOOR)/slow_cold
	signoff sim studies/floor.toml floor --corner fast_hot --samples 3 -j 3 --out $(FLOOR)/fast_hot
	$(PYTHON) studies/floor_table.py $(FLOOR) --write doc/floors.csv "make floor on $$(git rev-parse --short HEAD)"

# baseband common-mode range at its ends, outside CI
cm_range: kit extract
	signoff sim studies/cm_range.toml cm_range --corner slow_cold,fast_hot --at bbcm=1.25,1.3,1.33,1.35 -j 3 --out build/cm_range

# untrimmed gain at mid codes without mismatch, outside CI
mid_gain: kit extract
	signoff sim studies/mid_gain.toml mid_gain --corner tt,slow_cold,fast_hot -j 3 --out build/mid_gain

# image and carrier after PD release on two typical samples, outside CI (writes doc/records/burst.txt)
BURST := build/burst
burst: kit extract
	signoff sim studies/burst.toml burst --corner tt --samples 2 -j 2 --out $(BURST)
	$(PYTHON) studies/burst.py $(BURST) doc/records/burst.txt

# the same typical runs at a 2 ps step, compared with the floor runs
floor_step: floor
	FLOOR_STEP=2p signoff sim studies/floor.toml floor --corner tt --samples 5 -j 4 --out $(FLOOR)_2p/tt
	for start in 2 4.5 6; do $(PYTHON) studies/floor_table.py compare $(FLOOR)/tt $(FLOOR)_2p/tt $$start; done

# drawn LO core (writes build/layout/roamix_core.gds)
layout: python
	@"$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null || { echo "no klayout module in $(PYTHON_EXE) (set PYTHON_EXE)"; exit 1; }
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
	  signoff sim studies/crossed.toml $(CROSSED) --corner $$corner --samples 0 \
	    --out build/crossed/$$corner > build/crossed/$$corner.log 2>&1; \
	  grep -E '^row' build/crossed/$$corner.log || { tail -5 build/crossed/$$corner.log; exit 1; }; \
	done

# datasheet figures from their own runs (writes doc/figures/*.png)
# The ssb run with one sample also runs tt without mismatch, and the spectrum
# shows the two together.
FIGURES := build/figures
figures: kit extract
	signoff sim signoff/roamix.toml ssb --corner tt --samples 2 -j 3 --out $(FIGURES)/ssb
	signoff sim signoff/roamix.toml wakeup --corner tt -j 2 --out $(FIGURES)/wakeup
	signoff sim signoff/core.toml divide --corner tt --samples 20 --at fin=10.5e9 -j 2 --out $(FIGURES)/quadseeds
	$(PYTHON) studies/figures.py $(FIGURES)

# trim bench tones of the whole sign-off over corners and samples (writes doc/spurs.rst)
spurs: python
	$(PYTHON) studies/spur_table.py build/signoff/roamix --out doc/spurs.rst \
	  --label "the whole sign-off of signoff/roamix.toml on commit $$(git rev-parse --short HEAD)"

test: unit signoff

unit: python
	$(PYTHON) -m pytest -q tests

signoff: kit extract model
	signoff run signoff/core.toml
	signoff run signoff/roamix.toml

clean:
	rm -rf build
