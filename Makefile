CONFIG := signoff/edge_comb.toml
JOBS ?= $(shell nproc)

.PHONY: all setup meas unit loop model logic signoff test plots clean

all: meas

setup:
	bash tools/setup.sh

build/meas/loopmeas: $(wildcard meas/*.cpp meas/*.h meas/CMakeLists.txt model/*.cpp model/*.h model/CMakeLists.txt rtl/*.sv tests/*.cpp tests/CMakeLists.txt tests/cases/*) CMakeLists.txt
	cmake -S . -B build -DCMAKE_BUILD_TYPE=Release
	cmake --build build -j $(JOBS)

meas: build/meas/loopmeas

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

signoff: meas
	signoff run $(CONFIG)

# everything that CI runs
test: setup unit signoff
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

plots:
	bash tools/plots.sh

clean:
	rm -rf build
