PYTHON ?= python3
CONFIG := signoff/risetrack.toml
BENCHES := function sfdr settling feedthrough power powerdown wakeup stability noise

.PHONY: all rtl test sizing clean $(addprefix sim-,$(BENCHES))

# whole macro at tt, one bench after another (make -j runs them side by side)
all: $(addprefix sim-,$(BENCHES))

$(addprefix sim-,$(BENCHES)): sim-%: rtl
	signoff sim $(CONFIG) $* --corner tt --out build/sim/$*

rtl:
	$(MAKE) -C rtl

test: rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

sizing:
	$(PYTHON) -m risetrack.sizing

clean:
	rm -rf build
