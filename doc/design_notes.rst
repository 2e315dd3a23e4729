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

Sampler and DAC
---------------

Ramp error from the top-plate reset gates
   With the bench wired right, the first convert run at typ (``signoff sim signoff/jinbridge.toml convert --corner typ``, schematic) calibrated but missed ramp_typ with 2.92 LSB; every code of the moving ramp read 1.2 to 2.9 LSB low, while the first one, taken while the input still stood, was within 0.1 LSB. The SAR itself closed to within 1.2 LSB of its residue in every conversion. The input slope drives C dV/dt through the reset gate of each top plate while the top plate is held, and at 1.2 kOhm this left about 2 mV of the wrong sign on the sampled top plates. The gates on TOPP and TOPN were widened from 1.5 to 6 um (about 300 Ohm, dummies and their driver scaled with them), and the same run then gave 1.52 LSB.

   The wider gate leaks more while a top plate sits below VSS. The hold bench at fast_hot (``signoff sim signoff/jinbridge.toml hold --corner fast_hot``) gave 0.98 LSB of droop before the change and 5.05 LSB after it, against 0.25 LSB; the top plate sits 80 mV below VSS after the first trial of a full-scale input, where a gate at 0 V conducts in subthreshold. This is open in signoff/pending.

Top plates below VSS at the end of sampling
   The same runs gave plate_low of -0.24 V at typ. When SAMPLE falls, the plates going to VSS were on in about 0.3 ns, through NMOS switches with the full supply on their gates, and the plates going to VREF took about 2 ns, through PMOS switches with only VREF across them. A plate still open in the break rides down with its top plate. The gate pull-ups that close the VSS switches were made about six times weaker (channel length 0.8 um in the NAND and NOR drivers of the sampled plates, 1.5 um in the others), and plate_low became -0.17 V at the end of sampling at typ and -0.16 V at fast_hot. The lowest point at typ is now -0.21 V on TOPN at the first reset of calibration: during the 32-period bias wait no reset gate is on, and the top plates float from power-up. Both are open in signoff/pending.

Calibration away from the DAC table at fast_hot
   At fast_hot the convert run ended calibration at code 20, where the dac bench at the same corner gives 15 as the best code, so trim_settled is 0. The raw results of the calibration conversions follow the trim less steeply than the dac bench's table does. Each raw result should read 64 plus four times the table's error in LSB; at fast_hot codes 16, 20 and 24 gave 64, 64 and 62 on both sides where the table gives about 63.5, 61 and 58.6, and at typ they gave 64, 63 and 60. The cause is not yet found; the reset level of the top plates, which sits 30 to 140 mV above VCMT after each reset because the VCMT replica has about 50 kOhm behind 2.4 pF, is the first suspect. This is open in signoff/pending.

Benches
-------

Convert bench over its CPU budget
   With a 0.1 ns print step the convert bench took 1389 s of CPU at typ, over the 20 minutes allowed a corner. ngspice takes the print step as its largest step, so the step was raised to 0.5 ns and the solver's own error control sets the step through the switching edges. At typ every raw code of calibration and every ramp code came out the same as with 0.1 ns, and the run took 677 s. The comparator offset bench was changed the same way, from 50 ps to 0.5 ns: without mismatch at typ it gave 0.65747 mV against 0.65749 mV, in 23 s instead of 105 s.
