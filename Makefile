CONFIG := signoff/alyribbonamp.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: all sp drive check test signoff records clean

all: sp drive

sp:
	$(SIM) sp --corner $(CORNER)

drive:
	$(SIM) drive --corner $(CORNER)

# CHECKS
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
