Design notes
============

Each entry is a failure met while the first transistor cut of the converter was built, with its cause and the fix that was made. Figures name the run that showed them.

Sequencer
---------

Trim search settled two codes low
   The self-checking sequencer bench (``signoff sim signoff/jinbridge.toml logic``) failed 51 cases, nearly all with the trim code two below the best one. Each raw calibration result is a truncated successive-approximation result, so it reads half a quarter unit low on average and a pair reads one unit low. The trial bit was then kept when the pair sum plus the number of pairs was above zero, and the same bench failed 9 cases.

   The search still ended on the last code whose weight was heavy, which can be a whole step from the code nearest the balance, and the quarter-unit window of a pair adds up to another step. The threshold now also takes half a search step (0.7 quarter unit a pair) below the balance, so the trial bit is kept when the pair sum plus ceil(1.7 times the number of pairs) is above zero. The same bench then failed one case, listed as open under logic_bench. In it the two sides' bridges are 1.7 LSB apart and the comparator offset is 5 LSB. Each conversion counts the offset in the unit of the side that resolves it, and those units differ by 5%, so 0.27 LSB of offset is left in the pair sum on top of the quarter-unit window. Sides drawn alike differ only by bridge mismatch, where this term stays below 0.03 LSB.

Convert bench wired the sequencer backwards
   The first whole run of the convert bench (``signoff sim signoff/jinbridge.toml convert --corner typ``, schematic) never left the bias wait: SAMPLE_TOP stayed low, CAL_DONE never rose and no raw code was printed, so trim_settled was 0. d_cosim takes the first port listed in a vector as its highest bit, and the bench listed both vectors lowest bit first, so DECISION drove the sequencer's clock and the 56 outputs reached the wrong nets. The bench now lists both vectors highest bit first, as the cosimulation smoke test does, and a test reads the wrapper's port map and checks that every bit of the deck reaches the net of its name.

Latches in the next-state logic
   Temporaries of the next-state block were assigned on some paths only, so a synthesis tool would infer latches for them. Every temporary now gets a default at the top of the block.

Output bits past bit 30 of the cosimulated wrapper
   The Verilator shim shipped with ngspice builds each output mask as ``1 << i`` on an int, which is wrong above bit 30, and the wrapper has 56 output bits. The Makefile builds from a copy of the shim with ``1ULL << i``.

Cosimulation smoke test at other supplies
   The input bridge of the cosimulation smoke test switched at a fixed 0.6 V, which is not the middle of the supply at the slow and fast corners. Its threshold is now half of the supply parameter.

Comparator
----------

Preamplifier noise
   The first preamplifier ran 11 tail units and 5 units in each top current source, and its noise estimate (``signoff sim signoff/jinbridge.toml comp_noise --corner typ``, schematic) was 280.5 uVrms against the specification's 250 uVrms. The top sources add their noise current to the output with no gain in front of it, so they were cut to 2 units a side, the tail was raised to 14 units and the folding sinks cut from 8 to 6 units. The same run then gave 202.4 uVrms.
