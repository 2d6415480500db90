# Lane: behavioural stand-ins stalled ngspice

**What failed.** To close the lane before the transistor cells existed, the sequential
blocks (dividers, serializer, mux, slicers, demultiplexers) were first written as XSPICE
digital stand-ins (d_dff, d_dlatch, gates) behind adc_bridge and dac_bridge, with the
clocking and analogue blocks as B sources and ideal lines. The run crawled through its
first picoseconds and was stopped: 8 GHz clocks through event-driven models with
picosecond delays, bridged into an analogue time step of about 1 ps, made the simulator
re-evaluate the bridges at every event and cut the step without end.

**Why.** The toolchain's own advice (bridges add up to a time step of jitter and default to
1 ns delays) already says XSPICE is a poor fit for a 62.5 ps bit; behavioural stand-ins for
sequential logic at this rate need analogue sample-and-hold models, not digital events.

**Fix.** The stand-ins were dropped (they were never committed). The lane was closed
directly on the first-cut transistor cells, each of which had first passed its own deck at
tt (benches/tb_*.sp); it was not re-run after each single swap, as the plan had it. No
stand-in is in cells/ or levels/.
