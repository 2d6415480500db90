# erdwin-scan: build, lane, sign-off.
#   make          builds the C++ tools (eye, pulse check, PRBS compare) into build/bin
#   make lane     runs the transistor lane at tt, prints its figures, draws doc/eye_tt.png
#   make check    builds, then runs the project's sign-off: signoff run signoff/erdwin.toml
#   make channel  channel decks at tt (loss, pulse against FFT of S21, crosstalk), plot
#   make margins  the R4 margin decks at ff_cold and ss_hot, results into build/margins
CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BIN      := build/bin
TOOLS    := $(patsubst tools/%.cpp,$(BIN)/%,$(wildcard tools/*.cpp))

.PHONY: all lane check channel margins clean
all: $(TOOLS)

$(BIN)/%: tools/%.cpp $(wildcard tools/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

lane: all
	python3 benches/lane.py --corner tt --plot doc/eye_tt.png

check: all
	signoff run signoff/erdwin.toml

clean:
	rm -rf build
