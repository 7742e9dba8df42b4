RUNS = 200
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/sc2to1.toml

.PHONY: setup gds lvs pex test signoff check-rings mc ladder-fine clean

setup:
	bash tools/setup.sh

gds:
	rm -rf build/mag build/gds
	mkdir -p build/mag build/gds
	cd build/mag && $(MAGIC) ../../tools/build.tcl < /dev/null > build.out 2>&1; \
		status=$$(cat build.status 2>/dev/null); \
		if [ "$$status" != PASS ]; then cat build.out; echo "make gds: build failed"; exit 1; fi

lvs: gds
	signoff run $(CONFIG) --only lvs

pex: gds
	signoff run $(CONFIG) --only pex

test:
	tclsh tests/run.tcl

# signoff sim exits non-zero when a row is missed; the statistics are
# printed all the same, and make mc keeps that status.
mc: gds
	signoff sim $(CONFIG) comp --corner tt --samples $(RUNS); status=$$?; \
		tclsh tools/mc_stats.tcl build/signoff/sc2to1.sim.comp/spec/comp || exit 1; \
		exit $$status

# A corner whose ladder finds a stall band makes signoff sim exit non-zero;
# its log is kept, the other corners still run, and make keeps the failure.
ladder-fine: gds
	status=0; for corner in tt ss_cold ff_hot; do \
		LADDER_STOP=0 LADDER_STEP=0.002 LADDER_BOTTOM=0.4 signoff sim $(CONFIG) ladder --corner $$corner --samples 0 || status=1; \
		cp build/signoff/sc2to1.sim.ladder/spec/ladder/$$corner/command.log build/ladder-fine-$$corner.log || status=1; \
	done; exit $$status

check-rings:
	$(PYTHON_EXE) tools/ring_check.py build/gds/dlpair.gds dlpair
	$(PYTHON_EXE) tools/ring_check.py build/gds/comparator.gds comparator_pair

signoff: gds
	signoff run $(CONFIG)

clean:
	rm -rf build
