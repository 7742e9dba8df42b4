MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG = signoff/sc2to1.toml

.PHONY: setup gds lvs pex test signoff check-rings clean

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

check-rings:
	$(PYTHON_EXE) tools/ring_check.py build/gds/dlpair.gds dlpair
	$(PYTHON_EXE) tools/ring_check.py build/gds/comparator.gds comparator_pair

signoff: gds
	signoff run $(CONFIG)

clean:
	rm -rf build
