wrdata cases for tests/test_spice.py
* divider taps at 2/3 and 1/3, and an RC pole at 1 MHz
v1 a 0 dc 0 ac 1
r1 a b 1k
r2 b c 1k
r3 c 0 1k
v2 d 0 dc 0 ac 1
r4 d e 1k
c1 e 0 159.15494p
.control
set num_threads=1
dc v1 0.3 1.2 0.3
wrdata divider_dc.txt v(b) v(c)
ac lin 3 0.5meg 1.5meg
wrdata rc_ac.txt v(e)
.endc
.end
