# Pump windows of the model bench

The CI run of f3bccf8 failed its fault clocking_pump_buses_swapped: the model bench, with the pump's UP and DN buses
swapped, stopped with "2 ph0 edges between 10.5 and 15 ns, at least 3 needed" at all three corners, so lock_time gave
no value instead of failing.

The ring-point deck held the UP unit from 9 ns and the DN unit from 15 ns, and the bench reads each window's frequency
from the rising edges 1.5 ns after the step. That left 4.5 ns, 2.25 periods at 500 MHz, so a window held two or three
edges depending on the ring's phase. The unfaulted runs had three by chance. With the buses swapped, the held UP input
switches a DN unit on, the ring runs 1.5 % slow, and the phase moved enough to leave two.

Each window now lasts 1.5 ns of settling and then 7.5 ns, three periods at 400 MHz (spice/ring_point.sp, PUMP_DN_AT in
benches/blocks.py), and a test writes a 400 MHz ring with the pump's sign reversed and reads every window
(tests/test_blocks.py). The pump run is 5.5 ns longer.

The next CI run (074aaa1) failed the same fault another way. The model bench now reported lock_time at every corner
(locked = 0, about 40 us), but at ss and ff it then stopped with "ppm, SJ or random jitter out of range": the loop
figures were taken at the code that the failed training left, far from 500 MHz, where the transmitter's ppm passed
1e5. A run that never locked now takes them at the fitted code nearest 500 MHz (benches/lane.py).
