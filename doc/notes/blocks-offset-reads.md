# blocks_offset: one decision a code, where the logic reads 64

**What is open.** offcal in the logic reads 4 words of 16 decisions a code, after a blank of
18 cycles, and keeps q = 1 when at least half are 1. The bench runs rtl/offcal.sv with
CalWords = 1 and each word's bits carrying one decision, after one decision that is not
read (the settle state; the trim changed 14 ps before it and 139 ps before the read one).
That gives the logic's code wherever the decisions at a code agree. It was not shown for
all: `--words 4` (four decisions read a code) was not run for lack of time.

**Evidence so far.** Two ss_hot runs over the twenty seeds that differ only in how offcal's
edges are made (inside the wrapper, against pulse sources of the deck; same phases) kept
the same code in 119 of 120 walks. Seed 9's band 0 read q = 1 at code 17 in one and q = 0 in
the other, so its walk stopped at 18 or 17 and its offset at 10 mV read +2.94 or +2.15 mV. A
code that close to the toggle is where a majority of 64 decides and one decision does not.

**Next.** Run `benches/blocks_offset.py --words 4` at ss_hot and compare the codes; where a
code differs, the bench needs more reads at the codes next to the toggle (the walk's last
two), which costs little.
