# Abers: the flow's verbs

SHELL := /bin/bash
export PDK := ihp-sg13g2
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
ABERS   := bin/abers
SIZE_ARGS := rect -f 953e6 -rl 10k -stages 3 -bias ldcf
POR_ARGS  := por -rail vdc -trip 1.0 -iq 100n

.PHONY: deps size size-por size-por-check size-sweep size-check cells views build signoff signoff-por prcv-probe iq-twin refs-mc mc mc-long crossings crossings-mend crossings-por por-floor por-cell por-trip-ext vacheck loadline lef-check datasheet test demo clean

# install and check the tools
deps:
	.ci/deps

# size into cells/, the committed views, with the hand figures against ngspice
# abers refuses a run folder that exists, so the job's own runs go first.
PROOF_RUNS := rect-devop-* rect-cinac-* rect-cintran-* rect*-stages-* rect-cc_*
size: size-por
	rm -rf $(addprefix build/runs/,$(PROOF_RUNS))
	$(ABERS) size $(SIZE_ARGS)

# size the POR into cells/, with its hand figures against ngspice at three corners
size-por: deps
	rm -rf build/runs/por-size*
	$(ABERS) size $(POR_ARGS)

# the same into build/size-por/, which .ci/run runs
size-por-check: deps
	rm -rf build/runs/por-size* build/size-por
	$(ABERS) size $(POR_ARGS) -out build/size-por

# sweep the candidate sizes at ss and write the choice to cells/sizes.txt
# Run `make size cells` after it to redraw the views. Outside CI.
size-sweep:
	rm -rf build/runs/rect-devop-* build/runs/rect-sweep*
	$(ABERS) size $(SIZE_ARGS) -sweep

# judge the committed sizes as one candidate of the sweep
size-check:
	rm -rf build/runs/rect-recheck-*
	$(ABERS) size $(SIZE_ARGS) -recheck

# draw layout/*.mag from cells/, the committed views
# Magic stamps each .mag with the time; the stamp is set to 0 so that a
# rebuild of unchanged sources gives the same bytes.
cells:
	rm -f layout/*.mag
	$(MAGIC) layout/cells.tcl < /dev/null
	sed -i 's/^timestamp [0-9]*$$/timestamp 0/' layout/*.mag
	$(ABERS) tile rect -stages 3 -bias ldcf
	$(ABERS) tile rect -stages 3 -bias sb
	$(ABERS) tile por
	$(ABERS) views rect -bias ldcf -layout layout
	$(ABERS) views rect -bias sb -layout layout

# build every netlist and layout from source into build/, then extract
build: views
	$(ABERS) extract rect -bias ldcf
	$(ABERS) extract rect -bias sb
	$(ABERS) extract por

# build every netlist and layout from source into build/
# The two- and four-stage blocks are built for sign-off only, to show that
# the stage count is a real parameter; no view of them is committed.
# signoff's LVS and DRC faults build only these, because extraction stops at
# the mismatch that such a fault plants; their copy keeps the healthy merged
# netlists, which those checks do not read.
views: deps
	rm -rf build/runs/rect-devop-* build/runs/por-size* build/cells build/layout
	$(ABERS) size $(SIZE_ARGS) -noproof -out build/cells
	$(ABERS) size $(POR_ARGS) -noproof -out build/cells
	$(ABERS) size rect -stages 2 -name rect_s2 -blocks -out build/cells/s2
	$(ABERS) size rect -stages 4 -name rect_s4 -blocks -out build/cells/s4
	mkdir -p build/layout
	ABERS_CELLS_DIR=build/cells ABERS_MAG_DIR=build/layout $(MAGIC) layout/cells.tcl < /dev/null
	sed -i 's/^timestamp [0-9]*$$/timestamp 0/' build/layout/*.mag
	$(ABERS) tile rect -stages 3 -bias ldcf -out build/layout
	$(ABERS) tile rect -stages 3 -bias sb -out build/layout
	$(ABERS) tile rect -stages 2 -name rect_s2 -out build/layout/s2 -cells build/layout
	$(ABERS) tile rect -stages 4 -name rect_s4 -out build/layout/s4 -cells build/layout
	$(ABERS) tile por -out build/layout -spice build/cells/por.spice
	$(ABERS) views rect -bias ldcf -out build/views -sym build/views -cells build/cells
	$(ABERS) views rect -bias sb -out build/views -sym build/views -cells build/cells

signoff: build
	$(ABERS) signoff rect

signoff-por: build
	$(ABERS) signoff por

# the P_rcv twin check on the committed cells, in a folder of its own
prcv-probe:
	rm -rf build/prcv_probe
	ABERS_BUILD=build/prcv_probe $(ABERS) sim rect -bench prcv_probe -corners tt -netlist sch

# the POR's DC current against its ramp twin at tt, in a folder of its own
iq-twin: deps
	rm -rf build/iq_twin
	ABERS_BUILD=build/iq_twin $(ABERS) sim por -bench iq -corners tt

# the POR's candidate references over 30 mismatch samples through signoff
# Outside CI; doc/por.md.
refs-mc: build
	signoff sim signoff/por.toml refs --samples 30 --schematic

# draw the mismatch of the leak bench and of the POR's trip bench through
# signoff, schematic and extracted
# Outside CI, where signoff run's own 30 samples stand; doc/mc-rect.md, doc/mc-por.md.
MC_SEED := 11
mc: build
	rm -rf build/runs/rect-leak-*-tt-s$(MC_SEED)n30-* build/runs/por-trip-*-tt-s$(MC_SEED)n30-*
	$(ABERS) mc rect -n 30 -seed $(MC_SEED) -netlist sch
	$(ABERS) mc rect -n 30 -seed $(MC_SEED) -netlist ext
	$(ABERS) mc por -n 30 -seed $(MC_SEED) -netlist sch
	$(ABERS) mc por -n 30 -seed $(MC_SEED) -netlist ext

mc-long: build
	rm -rf build/runs/rect-leak-*-tt-s$(MC_SEED)n300-* build/runs/por-trip-*-tt-s$(MC_SEED)n300-*
	$(ABERS) mc rect -n 300 -seed $(MC_SEED) -netlist sch
	$(ABERS) mc rect -n 300 -seed $(MC_SEED) -netlist ext
	$(ABERS) mc por -n 300 -seed $(MC_SEED) -netlist sch
	$(ABERS) mc por -n 300 -seed $(MC_SEED) -netlist ext

# run the leak bench and the pce953 deck where the locked corners cross
# Outside CI; doc/crossings-rect.md. The leak bench's twin runs at tt as well,
# and each corner of pce953 runs alone, so that one without a figure stops no other.
CROSSINGS := ss_bcs ff_wcs ss_m40 ff_85
crossings: build
	rm -rf $(foreach c,$(CROSSINGS) tt,build/runs/rect-leak*-$(c)-0-*) $(foreach c,$(CROSSINGS),build/runs/rect-pce953-*-$(c)-0-*) build/runs/rect-latch-*-ff_85-0-*
	$(ABERS) sim rect -bench leak -corners "$(CROSSINGS)" -netlist both
	$(ABERS) sim rect -bench latch -corners ff_85 -netlist both
	failed=; for corner in $(CROSSINGS); do \
	    $(ABERS) sim rect -bench pce953 -corners $$corner -netlist both || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: pce953 printed no figure at$$failed"; exit 1; fi

# run the POR's benches at -40 C and 85 C and where the MOS corner crosses
# the resistor and bipolar corners; outside CI, doc/por.md
POR_CROSSINGS := tt_m40 tt_85 ss_m40 ss_85 ff_m40 ff_85 ss_rbcs ff_rwcs
crossings-por: build
	rm -rf $(foreach c,$(POR_CROSSINGS),build/runs/por-trip-sch-$(c)-0-* build/runs/por-iq-sch-$(c)-0-* build/runs/por-iq_ramp-sch-$(c)-0-* build/runs/por-lowrail-sch-$(c)-0-*)
	failed=; for corner in $(POR_CROSSINGS); do \
	    $(ABERS) sim por -bench trip -corners $$corner || failed="$$failed $$corner:trip"; \
	    $(ABERS) sim por -bench iq -corners $$corner || failed="$$failed $$corner:iq"; \
	    $(ABERS) sim por -bench lowrail -corners $$corner || failed="$$failed $$corner:lowrail"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings-por: no figure from$$failed"; exit 1; fi

# the low-rail figures with the step halved and with gmin ten times lower
# Outside CI; doc/por.md, Slow rails.
por-floor: deps
	rm -rf build/runs/por-floor*-sch-tt-0-* build/runs/por-floor*-sch-ss_85-0-*
	$(ABERS) sim por -bench floor -corners "tt ss_85"

# build the POR's netlist, layout and merged extraction alone into build/,
# which the POR's faults rebuild
por-cell: deps
	rm -rf build/runs/por-size*
	$(ABERS) size $(POR_ARGS) -noproof -out build/cells
	$(ABERS) tile por -out build/layout -spice build/cells/por.spice
	$(ABERS) extract por

# the POR's trip bench on its extracted netlist at tt, which the fault
# por_no_pulldown_trip runs on a copy
por-trip-ext: por-cell
	rm -rf build/runs/por-trip-ext-tt-0-*
	$(ABERS) sim por -bench trip -corners tt -netlist ext

# try the mends of the hot leak on the schematic, outside CI
# Each width pair, and a longer channel, is sized without the proof into
# build/mend/ beside the committed sizes; doc/crossings-rect.md. A deck that
# prints no figure stops no other run, and the target fails at the end.
MEND_WIDTHS := 8u,13u 10u,16u 11u,18u 12u,20u 15u,24u 20u,32u 35u,56u
MEND_LENGTH := 0.18u
crossings-mend: deps
	rm -rf build/mend
	failed=; for pair in $(MEND_WIDTHS); do \
	    wn=$${pair%,*}; wp=$${pair#*,}; dir=build/mend/w$$wn-$$wp; \
	    ABERS_BUILD=$$dir $(ABERS) size $(SIZE_ARGS) -noproof -wn $$wn -wp $$wp -out $$dir/cells || exit 1; \
	    ABERS_BUILD=$$dir $(ABERS) sim rect -bench leak -corners "ff ff_85" -netlist sch -cells $$dir/cells || failed="$$failed $$pair:leak"; \
	    for corners in "tt ss ff" ss_m40; do \
	        ABERS_BUILD=$$dir $(ABERS) sim rect -bench pce953 -corners "$$corners" -netlist sch -cells $$dir/cells || failed="$$failed $$pair:$${corners// /,}"; \
	    done; \
	done; \
	dir=build/mend/l$(MEND_LENGTH); \
	ABERS_BUILD=$$dir $(ABERS) size $(SIZE_ARGS) -noproof -l $(MEND_LENGTH) -out $$dir/cells || exit 1; \
	ABERS_BUILD=$$dir $(ABERS) sim rect -bench leak -corners "ff ff_85" -netlist sch -cells $$dir/cells || failed="$$failed l$(MEND_LENGTH):leak"; \
	ABERS_BUILD=build/mend/sb $(ABERS) sim rect -bench leak -bias sb -corners "ff ff_85" -netlist sch || failed="$$failed sb:leak"; \
	if [ -n "$$failed" ]; then echo "crossings-mend: no figure from$$failed"; exit 1; fi

# the load-line models against the transistor-level deck, extracted, tt
vacheck:
	rm -rf build/runs/rect-vacheck-* build/runs/rect_sb-vacheck-*
	$(ABERS) sim rect -bench vacheck -corners tt -netlist ext
	$(ABERS) sim rect -bias sb -bench vacheck -corners tt -netlist ext

# fit the load-line tables to the extracted study runs of commit 52a74ff
# Outside CI: the three corners of the whole study take about an hour on 6
# cores (doc/rect.md, Views).
STUDY_COMMIT := 52a74ff
loadline:
	$(ABERS) views rect -bias ldcf -fit build/runs/rect-pce-study-0-$(STUDY_COMMIT)
	$(ABERS) views rect -bias sb -fit build/runs/rect_sb-pce-study-0-$(STUDY_COMMIT)

# the LEF sizes against the areas of the last signoff run
lef-check:
	$(ABERS) views rect -bias ldcf -out build/views -lefcheck build/signoff/rect/report.json
	$(ABERS) views rect -bias sb -out build/views -lefcheck build/signoff/rect/report.json

# the datasheets from the last full signoff run and the run folders of build/runs
# No [[fault]] runs this target, so a fault copy never starts a second sign-off.
DATASHEET_DIR := doc
DATASHEET_ARGS :=
datasheet:
	$(ABERS) views rect -bias ldcf -datasheet -out $(DATASHEET_DIR)/datasheet-rect.md -img $(DATASHEET_DIR)/img $(DATASHEET_ARGS)
	$(ABERS) views rect -bias sb -datasheet -out $(DATASHEET_DIR)/datasheet-rect_sb.md -img $(DATASHEET_DIR)/img $(DATASHEET_ARGS)

test: deps
	tclsh tests/all.tcl

# the main job: size on the committed sizes with the proof, then the short study at tt
demo: deps size
	$(ABERS) sim rect -bench pce -short -corners tt -netlist sch

clean:
	rm -rf build
