# Abers: the flow's verbs.  Every target runs from the repository root.
#   make size     hand estimates and cells/*.spice (abers size rect)
#   make cells    the leaf layouts layout/*.mag (Magic, from layout/cells.tcl)
#   make signoff  signoff run signoff/rect.toml (only SIGNOFF PASS is signed off)
#   make test     the tcltest suite (tests/all.tcl)
#   make demo     the main job on its embedded default (abers size rect)

SHELL := /bin/bash
export PDK := ihp-sg13g2
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
ABERS   := bin/abers
SIZE_ARGS := rect -f 953e6 -rl 10k -stages 3 -bias ldcf

.PHONY: deps size cells signoff test demo clean

# Debian packages where missing; the tools and the kit are checked.
deps:
	.ci/deps

# abers refuses to write into a run folder that exists; `make size` is the
# re-run of one job, so it first removes that job's own folders (rect devop).
size:
	rm -rf build/runs/rect-devop-*
	$(ABERS) size $(SIZE_ARGS)

cells:
	rm -f layout/*.mag
	$(MAGIC) layout/cells.tcl < /dev/null
	sed -i 's/^timestamp [0-9]*$$/timestamp 0/' layout/*.mag

signoff:
	signoff run signoff/rect.toml

test: deps
	tclsh tests/all.tcl

demo: deps size

clean:
	rm -rf build
