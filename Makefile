BUILD := build/cmake
PACKAGES := cmake g++ make tcl python3 libeigen3-dev libtomlplusplus-dev libcli11-dev nlohmann-json3-dev catch2

.PHONY: packages tool test sample spot clean

# installs the Debian packages that are missing; the kit, ngspice and signoff are on the machine
packages:
	@missing=""; for p in $(PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $$missing; fi

tool: packages
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j2

test: tool
	cd $(BUILD) && ctest --output-on-failure -j2

sample: tool
	$(BUILD)/rivet-age run config/ci.toml

# the criteria of the cells outside the sample, at one point each, against lib/release
spot: tool
	$(BUILD)/rivet-age spot config/ci.toml

clean:
	rm -rf build
