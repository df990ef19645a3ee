# skirttrim build and checks
PYTHON ?= python3
CONFIG = signoff/skirttrim.toml

.PHONY: setup run test bank signoff corners crossings layout extract lvs plot datasheet-plots

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest cocotb matplotlib
	command -v patch >/dev/null || (apt-get update -qq && apt-get install -y -qq patch)

# whole macro at typical, codes 0 and 63, on the drawn core
run: layout extract
	signoff sim $(CONFIG) chain --corner typical

test:
	$(PYTHON) -m pytest -q tests

bank:
	$(PYTHON) scripts/write_bank.py

# the drawn core: $PYTHON_EXE has the klayout module
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with the klayout module))

layout:
	$(KLAYOUT_PYTHON) scripts/draw_core.py

# the core's own extraction (Magic can't extract the isolbox), after make layout
extract:
	$(KLAYOUT_PYTHON) scripts/extract_core.py

# the kit's KLayout LVS deck on the core, standing in for the lvs check
lvs:
	$(KLAYOUT_PYTHON) scripts/lvs_core.py

plot:
	$(KLAYOUT_PYTHON) scripts/plot_core.py

signoff:
	signoff run $(CONFIG)

# one bench at every corner, outside CI: make corners BENCH=tuning
corners:
	for corner in typical slow_cold slow_hot fast_cold; do \
		signoff sim $(CONFIG) $(BENCH) --corner $$corner; done

# crossed corners, outside CI: block benches, the chain at code 31, tuning noise and drift
crossings:
	$(PYTHON) scripts/crossings.py

# datasheet plots in doc/ from run folders, the first winning for each corner: make datasheet-plots RUNS="..."
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py $(RUNS)
