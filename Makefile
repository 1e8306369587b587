PYTHON ?= python3
CONFIG := signoff/bulrush.toml
CORNER ?= tt

.PHONY: all tables frontend clock test signoff check bench clean layout

all: tables frontend clock

tables:
	$(PYTHON) -m bulrush.gmid build

frontend: tables
	$(PYTHON) -m bulrush.kq choose --out circuits/frontend_values.spice

clock:
	$(PYTHON) -m bulrush.clockwave > benches/clock.sp

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

layout:
	$(PYTHON) -m layout.draw --out build/layout
