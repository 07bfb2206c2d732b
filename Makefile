CONFIG := signoff/edge_comb.toml
JOBS ?= $(shell nproc)

.PHONY: all setup meas layout unit loop model logic startup-bands crossings signoff test plots clean

all: meas

setup:
	bash tools/setup.sh

build/meas/loopmeas: $(wildcard meas/*.cpp meas/*.h meas/CMakeLists.txt model/*.cpp model/*.h model/CMakeLists.txt rtl/*.sv tests/*.cpp tests/CMakeLists.txt tests/cases/*) CMakeLists.txt
	cmake -S . -B build -DCMAKE_BUILD_TYPE=Release
	cmake --build build -j $(JOBS)

meas: build/meas/loopmeas

# the drawn delay line, from its script (the GDS is never committed)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/delay_line.gds: layout/delay_line.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/delay_line.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -40 magic.log; exit 1; }
	test -s $@

layout: build/layout/delay_line.gds

unit: meas
	ctest --test-dir build --output-on-failure

# typical-corner loop on transistors, with its figures
loop: setup meas
	signoff sim $(CONFIG) loop --corner tt

# loop model on the block tables of the typical corner
model: setup meas
	signoff sim $(CONFIG) model --corner tt

# controller's own benches: the Verilator testbench around the model and the Icarus reset test
logic: setup
	signoff sim $(CONFIG) logic

# start-up release in every band at tt, ss and ff, outside CI (about 20 CPU-minutes)
startup-bands: setup
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) startup_bands --corner $$corner --out build/signoff/startup_bands-$$corner || exit 1; \
	  awk '$$2 == "=" && $$1 ~ /^(line_started|pairing_ok|direction_ok|truncated)$$/ { seen++; if ($$3 != ($$1 == "truncated" ? 0 : 1)) bad = 1 } END { exit (bad || seen != 4) }' \
	    build/signoff/startup_bands-$$corner/spec/startup_bands/$$corner/run.log || { echo "startup_bands failed at $$corner" >&2; exit 1; }; \
	done

# the block benches at ss, -40 C and at ff, 105 C, 1.71 V, outside CI (about 15 CPU-minutes)
crossings: setup
	bash tools/crossings.sh

# both configurations side by side; the drawn line's report is printed after the loop's
signoff: meas layout
	mkdir -p build
	signoff run signoff/delay_line.toml > build/delay_line_signoff.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG); loop=$$?; \
	wait $$drawn; drawn=$$?; \
	cat build/delay_line_signoff.log; \
	test $$loop -eq 0 && test $$drawn -eq 0

# everything that CI runs
test: setup unit signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

plots:
	bash tools/plots.sh

clean:
	rm -rf build
