# Runs

Every figure in the README and in doc/ names the run that made it, and each run is defined
here once. Every run was made on the project's own build machine (8 cores), idle only where
the table says so. A commit marked "not recorded" was not written down when the run was made,
and the date and the neighbouring runs place it. Times that were not recorded are left blank.

| run | command | commit | machine | date | wall time | CPU time | what it covers |
|---|---|---|---|---|---|---|---|
| W1 | `signoff run signoff/lane.toml` in the working tree | 9dc22f2 | 8 cores | 2026-12-19 | | | every lane bench at every corner; its lane bench still had two bench faults (reading instant, latency search), so its bit counts are not quoted |
| L1 | `python3 benches/lane.py --corner typical` | not recorded | 8 cores | 2026-12-19 | | | the first transistor lane at typical: 0 errors in 144 bits |
| L2 | `signoff sim signoff/lane.toml lane --corner typical` | not recorded (before 9c6d7d6) | 8 cores | 2026-12-20 | | | the lane at typical with the codes trained by the RTL: 0 errors in 168 bits |
| L3 | `signoff sim signoff/lane.toml lane --corner slow_cold` | not recorded (before ec44234) | 8 cores | 2026-12-20 | | | the lane at slow_cold: 0 errors in 168 bits, training saturated |
| O1 | `signoff sim signoff/lane.toml offset --corner typical --samples 3` | not recorded (before f3aa24f) | 8 cores | 2026-12-20 | | about 28 CPU minutes a sample | the offset bench, three fixed-seed mismatch samples |
| X1 | `make crossed` | not recorded (before f3aa24f) | 8 cores | 2026-12-20 | | | each block's shortest bench at the crossed corners |
| C2 | `.ci/run` on a fresh clone, no HOME | 29824dc | 8 cores | 2026-12-20 | 70 min | 500 min | `signoff run` on both configurations, then `make test` |
| CI1 | `.ci/run` on a fresh clone, no HOME | 6371f1f | 8 cores, other sweeps running | 2026-12-20 | 42 min | 179 min | both configurations SIGNOFF OPEN, three faults caught; `make test` 16 passed, 1 failed (the R8 step test) |
| O2 | `signoff sim -j 2 signoff/sweeps/offset.toml offset --corner typical --samples 20` | 825b5e9 | 8 cores | 2026-12-20 | 57 min | about 6 CPU minutes a sample | the offset bench's 20 samples before the slicer's neutralising dummies: rows missed |
| X2 | `python3 benches/crossed.py --jobs 2`, then `--reuse --jobs 3` for the dfe and deser benches | ec4b92d, then be167c5 | 8 cores | 2026-12-20 | | | the crossed corners, doc/crossed-corners.md |
| CI2 | `.ci/run` on a fresh clone, no HOME | 8dfa2ea | 8 cores, idle | 2026-12-20 | 35.5 min | 157 min | both configurations SIGNOFF OPEN, three faults caught; `make test` 17 passed, 0 failed, 3 listed misses |
| O3 | `signoff sim signoff/sweeps/offset.toml offset --corner typical --samples 20 -j 4` | 7cb8888 | 8 cores | 2026-12-20 | 27.5 min | 100 min | the offset bench's 20 samples with the neutralising dummies and the calibration's walk: both rows met |
| X3 | `python3 benches/crossed.py --jobs 4` | 306d931 | 8 cores | 2026-12-20 | | | the crossed corners with the slicer's dummies and the idac's sign cascodes |
| X3b | `python3 benches/crossed.py --reuse --only dfe dfe_loop --jobs 2`, the two benches' logs removed first | 38a7615 | 8 cores | 2026-12-20 | | | the dfe and dfe_loop benches again with the idacs' larger diodes |
| CI4 | `.ci/run` on a fresh clone, no HOME | 38a7615 | 8 cores | 2026-12-20 | 34.9 min | 174 min | both configurations SIGNOFF OPEN, three faults caught; the R1 test found no operating point at slow_cold |
| CI5 | `.ci/run` on a fresh clone, no HOME | d56d069 | 8 cores | 2026-12-20 | | | stopped on the lane's DAC-threshold deck at fast (no operating point) |
| CI6 | `.ci/run` on a fresh clone, no HOME | 0d91d7f | 8 cores, idle | 2026-12-20 | | | signoff/frontend.toml SIGNOFF OPEN; signoff/lane.toml's spec stage missed row soa at slow; stopped in its faults stage, so neither its verdict nor `make test` was reached. The source of most lane figures in the README |
| CI7 | `.ci/run` | c372e90 | 8 cores | 2026-12-20 | | | started with row soa on signoff/pending; its result is not recorded |
| TM1 | `make timing` | fb8c7a2 | 8 cores, other runs going | 2026-12-21 | | | the logic's timing estimate before place and route at the slow and fast Liberty (T4) |
| LB1 | `python3 benches/logic.py` on a fresh clone | 5686159 | 8 cores, other runs going | 2026-12-21 | 6.8 min | | the logic bench with the cases of the trained lane's repairs: 0 failures, 14 cases, 0 unknown outputs |
| P1 | `python3 benches/phase.py LANE_WORK --out DIR` on the work folders of a lane run at a809cb1 | 1d00621, 3454473 (slow) | 8 cores, load about 15 | 2026-12-21 | 5 to 6 min a corner | 8 to 12 CPU minutes a corner | the phase deck standalone at every corner, and once at typical with the characterised delay made 20 ps too long in a copy |
| O4 | `signoff sim signoff/lane.toml offset --corner typical --samples 20 -j 3` on an archive of 4a9ce3d | 4a9ce3d | 8 cores, load 6 to 15 | 2026-12-21 | 52 min | 120 min | the cheaper offset bench's 20 samples: both rows met |
| M1 | `signoff sim signoff/lane.toml model --corner CORNER --samples 0`, then `make model-params` at typical | d2a8bb8, 613e7ac | 8 cores, other runs going | 2026-12-21 | | | the model with the slicer's .noise and the offset bound at every corner (T9) |
| L4 | `signoff sim signoff/lane.toml lane --corner typical` and `--corner slow`, `python3 benches/lane.py --corner fast` and `--corner slow_cold` | dd343a3 (typical), beea963 (slow), dd343a3's bench on 5c892ad (fast, slow_cold) | 8 cores, other runs going | 2026-12-21 | 17 to 31 min a corner | | the lane bench with the first-half carry step, the SE stretch and the VDD band, without the phase deck |
| D1 | `python3 benches/lane.py --channel 20db --corner typical` | dd343a3's bench on dd3b94d | 8 cores, other runs going | 2026-12-21 | | | the 20 dB channel trained on its own model (T13) |
| S1 | `signoff sim signoff/sweeps/lane_short.toml lane_short --corner slow_cold --samples 0 -j 1` | dd343a3's bench on dd3b94d | 8 cores, other runs going | 2026-12-21 | | | the short channel's lane at slow_cold with the short range 0 to 3 (T14) |
| I1 | `signoff sim signoff/lane.toml idac_step --corner CORNER --samples 0` and `python3 benches/crossed.py --only idac_step --jobs 2` | d2a8bb8 | 8 cores, other runs going | 2026-12-21 | | | the idac's sign steps at every corner and every crossing, on the committed cell and on the sign stages tried for T1 |
| CI8 | `.ci/run` on a fresh clone, empty HOME | 1644b0d | 8 cores, idle | 2026-12-21 | 60.8 min | about 380 min (estimated from the benches' own CPU figures) | both configurations SIGNOFF OPEN (lane: 31 of 37 spec items met, the rest on signoff/pending; 3 of 3 faults caught); `make test` 25 passed, 0 failed; `make test-run` 1 listed miss |
| ML1 | `make lane` on a fresh clone, empty HOME | fda2f92 | 8 cores, idle | 2026-12-21 | 17.5 min | | the README's lane command as a new user runs it: every step shown as it ran, exit 0, 0 errors in 168 bits at typical, the same figures as CI8 |
| CI9 | `.ci/run` on a fresh clone, empty HOME | 72703a4 | 8 cores, idle | 2026-12-21 | 47.1 min | 325 min (the machine's CPU counter) | both configurations SIGNOFF OPEN (lane: 33 of 37 spec items met, the rest on signoff/pending; 3 of 3 faults caught); `make test` 27 passed, 0 failed; `make test-run` 1 listed miss |
| X4 | `python3 benches/crossed.py --jobs 6` on a fresh clone | 0d7017e | 8 cores, idle | 2026-12-21 | 14 min | | the crossed corners with the idac's fifth sign stage and every deck's warning cap lifted |
| FA1 | `python3 benches/run_block.py benches/fe_ac.sp CORNER` at every corner, on b61cde1 (front end extracted) and on 4ea3e06 with b61cde1's deck (front end schematic with its estimated wire loads) | b61cde1, 4ea3e06 | 8 cores, other runs going | 2026-12-21 | | | the front end's gain, input resistance and bandwidth, schematic against extracted |
| EX1 | `make extract` on b61cde1, then the capacitors of build/extracted/fe_darlington.spice summed on each net | b61cde1 | 8 cores | 2026-12-21 | seconds | | the front end's wiring capacitance net by net (signoff's whole-cell figure is in CI11) |
| CI10 | `.ci/run` on a fresh clone, empty HOME | b61cde1 | 8 cores, other runs going (load up to 31) | 2026-12-21 | 84.8 min | 337 min (user time) | frontend SIGNOFF PASS (DRC, LVS, extraction, return_loss_extracted at every corner, the layout fault caught); lane failed only where five offset samples and the R1 test ran past their time-outs on the loaded machine; every other lane row on the extracted front end met |
| SF1 | `signoff sim signoff/lane.toml lane_short --corner CORNER --samples 0` at typical, slow_cold and fast, and `signoff sim signoff/lane.toml lane_20db --corner typical --samples 0` | b61cde1 with the two benches added to signoff/lane.toml | 8 cores, CI10 going | 2026-12-21 | | | the short and 20 dB channels' lanes on the extracted front end |
| RA1 | `signoff sim signoff/lane.toml ramp --corner CORNER --samples 0` at typical, slow_cold and fast, and `make ramp` at typical | 5eaad3a's ramp bench in the working tree | 8 cores, other runs going | 2026-12-21 | | 427 to 553 CPU s a corner | the temperature ramp's first runs |
| CI11 | `.ci/run` on a fresh clone, empty HOME | 5eaad3a | 8 cores, a two-core flow run (FL1) beside it for most of the run | 2026-12-21 | 86.3 min | 492 min (user time) | frontend SIGNOFF PASS; lane SIGNOFF OPEN, 37 of 41 spec items met (open: the three flow rows, soa_short at fast), 3 of 3 faults caught; `make test` 28 passed, 0 failed; `make test-run` 1 listed miss. The source of the README's and the datasheet's figures |
| FL1 | `NUM_CORES=2 signoff sim signoff/lane.toml flow --corner typical` with the flow bench in the working tree's signoff/lane.toml (now signoff/sweeps/flow.toml) | 5eaad3a with flow/ and benches/flow.py in the working tree | 8 cores, load 10 to 27 | 2026-12-21 | 52 min | 95 min | the logic through the stock OpenROAD flow at slow and fast: 0 route violations, setup +0.149 ns (slow), hold +0.049 ns (fast) |
| CI12 | `.ci/run` on a fresh clone, empty HOME | 5b169ab | 8 cores, idle | 2026-12-21 | 75.5 min | 528 min (user time) | the final check of the drawn front end's landing: frontend SIGNOFF PASS; lane SIGNOFF OPEN, 37 of 41 spec items met (the flow rows and soa_short on signoff/pending), 3 of 3 faults caught; `make test` 29 passed, 0 failed; `make test-run` 1 listed miss |
| CI13 | `.ci/run` on a fresh clone, empty HOME | 16e8806 | 8 cores, idle | 2026-12-21 | 55.9 min | 324 min (user time) | frontend SIGNOFF PASS; lane SIGNOFF OPEN, 37 of 41 spec items met, 3 of 3 faults caught; `make test` 29 passed; the benches' own CPU lines give where its time went (CI time notes) |
| FL2 | `NUM_CORES=8 signoff sim signoff/sweeps/flow.toml flow --corner typical` | 16e8806 | 8 cores, idle | 2026-12-21 | 14.4 min | 62.6 min | the flow alone, the same figures as FL1 |
| FL3 | `NUM_CORES=3 signoff sim signoff/lane.toml flow --corner typical` | 3c51b15 with 30 % utilisation and 0.45 density | 8 cores, load 10 to 14 | 2026-12-21 | 41.6 min | 76.5 min | 4,308 violations after the first routing pass, 0 after routing, then one antenna net with no site for its diode (DPL-0036): failed |
| FL4 | as FL3 | 3c51b15 with 55 % and 0.70 | 8 cores, load about 8 | 2026-12-21 | 25 min, stopped | about 53 min | stopped after the first routing pass: 4,908 violations, 26.9 CPU minutes for that pass |
| FL5 | as FL3 | 659b347 with the flow/ of ecad2c5 (45 %, 0.60, jemalloc) | 8 cores, load 6 to 11 | 2026-12-21 | 37.7 min | 80.5 min | 0 route violations, 0 antenna nets, setup +0.149 ns (slow), hold +0.049 ns (fast); detailed routing 65.3 CPU minutes of it |
| L5 | `signoff sim signoff/lane.toml lane --corner typical --samples 0` | 486c3dd | 8 cores, load 8 to 15 | 2026-12-21 | 17.3 min | 19.8 min | the lane before the benches' split: PRBS run 514 CPU s, phase pair 431 CPU s |
| L6 | as L5 | 071961e | 8 cores, load 8 to 15 | 2026-12-21 | 12.0 min | 17.6 min | the lane after it: PRBS run 476 CPU s, phase pair 369 CPU s (one shared 80 s power-up); figures as in CI11 |
| L7 | `signoff sim signoff/lane.toml lane_short --corner fast --samples 0` | 071961e | 8 cores, load 8 to 15 | 2026-12-21 | 17.4 min | 12.5 min | short channel at fast without the phase pair: 0 errors in 144 bits, 0 SOA warnings with signal |
| L8 | `signoff sim signoff/lane.toml lane_20db --corner typical --samples 0` | 071961e | 8 cores, load 8 to 15 | 2026-12-21 | 16.8 min | 12.2 min | 20 dB channel without the phase pair: 0 errors in 136 bits |
| L9 | `signoff sim signoff/lane.toml lane --corner slow_cold --samples 0` | 071961e | 8 cores, load 8 to 15 | 2026-12-21 | 15.7 min | 18.4 min | the long channel at slow_cold: figures as in CI11 |
| TR1 | `TEST_JOBS=2 /usr/bin/time -v make test` | b99979e, R8 and R9 tests edited during the run | 8 cores, other runs going | 2026-12-21 | 25.3 min | 38.2 min | the review tests' cost before their cuts (R1 479, R3 357, F3/F4 279, F9 276, F5 236, R6 183 CPU s) |
| TR1b | the R8 and R9 tests alone | 486c3dd | 8 cores, other runs going | 2026-12-21 | | 134 and 55 s | TR1's baseline for the two tests it ran edited: about 39.6 CPU minutes in all |
| TR15 | `TEST_JOBS=1 /usr/bin/time -v make test` | a0f7aee | 8 cores, other runs going | 2026-12-21 | 26.1 min | 29.2 min | 29 passed, 0 failed after the review tests' cuts |
| TR2 to TR16 | single review tests and `signoff sim signoff/lane.toml ctle --corner slow_cold` and `slow` (TR4, TR6) | b99979e to a0f7aee | 8 cores, other runs going | 2026-12-21 | | | each cut's figures against the old deck's (design notes, Review tests); TR7, TR9, TR10, TR13 and TR16 moved their figures and were undone |
| CTD | a short deck of the front end, both CTLE stages, the buffer and the five slicers on the short channel at fast (not committed) | 486c3dd, and 486c3dd with the CTLE tails' drop and bypass (design notes, not in the tree) | 8 cores, other runs going | 2026-12-21 | about 35 s a code | | CTLE2's tails at 1.582 V (codes 0, 3) and 1.615 V (code 15), and 1.445 and 1.472 V with the tails' 77 ohm drop |
| CT0 to CT15 | bench ctle at fast, slow and slow_cold, lane_short at fast and slow_cold, lane at slow_cold, the offset bench with two samples, and `benches/crossed.py --only ctle`, on the CTLE with its tails' drop and bypass | 486c3dd with that change (design notes, not in the tree) | 8 cores, other runs going | 2026-12-21 | | | the drop holds CTLE2's tails at 1.47 V and keeps the boost, but moves the offset bench's draws so that sample 1 misses offset_hot (24 mV, run CT11; the old circuit with dummy devices CT14 the same) |
| O5 | `signoff sim signoff/lane.toml offset --corner typical --samples 3 -j 2` | 486c3dd | 8 cores, load about 12 | 2026-12-21 | 19.4 min | 21.9 min | the offset bench's baseline for samples 1 to 3 (410, 485 and 412 CPU s) |
| O6 | `python3 benches/offset.py --lead 80` on sample 1's header and netlist | 486c3dd | 8 cores, other runs going | 2026-12-21 | 9.7 min | 9.5 min | sample 1 with the latches' heating about 89 % settled: slicer O+ trims to 17, its 100 C residual -11.2 mV |
| O7 | `signoff sim signoff/lane.toml offset --corner typical -j 2` | 45c2303 | 8 cores, load 6 to 12 | 2026-12-21 | 57.8 min | 112.5 min | the offset bench with B-source clock and injection, 20 samples: offset_cold 1.42 to 6.74 mV, offset_hot 2.84 to 9.50 mV, 0 SOA warnings; samples 1 to 3 as O5 within 0.17 mV |
| O8 to O11 | the offset deck from an operating point, from a held settling run, with thermal nodes started hot, and one 0 C transient with three sources (scratch scripts, not committed) | 45c2303 | 8 cores, other runs going | 2026-12-21 | | | each start and source against the 32-clock lead (design notes, Offset bench) |
| FL6 | ORFS from the floorplan on FL5's synthesis, `make route`, then the remaining stages, NUM_CORES=3, jemalloc, in a scratch copy with Metal2 and Metal3 at 55 % | ecad2c5 with flow/fastroute.tcl as committed after it | 8 cores, load about 5 | 2026-12-21 | 22 min | 56 min | 0 route violations, 0 antenna nets, setup +0.172 ns (slow), hold +0.045 ns (fast); detailed routing 43 CPU minutes; Metal2 alone at 50 % was stopped after the third pass with 981 violations |
| FL7 | `signoff sim signoff/lane.toml flow --corner typical` (the bench's own core choice: 8 threads) | 40aab09 with flow/run.sh's nproc without OMP_NUM_THREADS (committed after it) | 8 cores, CI14's flow and faults beside it | 2026-12-21 | 15.0 min | 60.9 min | 0 route violations, setup +0.172 ns (slow), hold +0.045 ns (fast); the first routing pass left 2,865 violations, as CI14's one-thread flow did |
| CI14 | `/usr/bin/time -v env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone, shared/ beside it | 6a64747 | 8 cores, FL7 beside it for its last 15 minutes | 2026-12-21 | 92.7 min | 449.4 min (445.8 user, 3.5 system) | frontend SIGNOFF PASS; lane SIGNOFF PASS, 44 of 44 spec items met, the flow rows among them, 3 of 3 faults caught; `make test` 31 passed, 0 failed (34.7 CPU minutes); `make test-run` 1 listed miss (R11 energy), as before. The flow ran on one thread, because nproc read signoff's OMP_NUM_THREADS=1 (fixed after it, FL7). The source of the README's and the datasheet's figures. The commits after it change flow/run.sh's core count and the documents only |
| CI15 | `/usr/bin/time -v env HOME=<empty folder> CI=true bash .ci/run` on a fresh clone, shared/ beside it | c2e40c9 | 8 cores, idle | 2026-12-22 | 62.8 min | 451.2 min (447.2 user, 4.0 system) | frontend SIGNOFF PASS; lane SIGNOFF PASS, 44 of 44 spec items met (spec stage 55.4 min), 3 of 3 faults caught (6.1 min); `make test` 31 passed, 0 failed; `make test-run` 1 listed miss (R11 energy), as before. The flow on every core (23.5 min, 67.6 CPU min). The source of the datasheet's CK8-to-decision delays (benches model and ramp). The commits after it change the documents only |

Runs made by the make targets are named after the target (for example "make lane") and are
kept in build/signoff/ until the next run of the same bench. A figure from such a run is
quoted only with its commit and date added to this table.
