# DCO noise: enb kicks spilled into the following slots

The first kick runs of benches/dco_isf.sp (slow, coarse 9, fine 14, 2 ps steps) put the enb kicks among the other odd slots, 1.853 periods apart, with the same one-period guard after every kick. The enb sensitivity then read -0.012 to -0.014 rad/fC, the six fine-switch samples all came out positive (0.0004 to 0.0043 rad/fC, where the antiphase pair should give a near-zero mean), and the banks took 8.1% of L(1 MHz).

Cause: a charge on enb moves the gate of the 900-fin header, which returns through the 1-fin enable pull-down. The phase shift of an enb kick grows with a time constant of about 0.3 ns and reaches 99% of its final value after about 1.3 ns (five periods). Most of it therefore came after the guard and was booked to the ring, vring and bank kicks of the next few slots. The small bank kicks (0.2 fC) suffered most.

Fix: the three enb kicks come after all other slots, 8.3 periods apart, and the fit leaves out six periods of crossings after each of them. The enb sensitivity is then -0.0232 to -0.0237 rad/fC at three phases, the fine-switch samples take both signs, and the banks' share fell to 3.8%, while the header group (header and enable pull-down) rose from 4.5% to 8.6%. Most ring samples moved by less than 0.0005 rad/fC, and two moved by 0.0014 rad/fC. Raising the fine-pair and ph0 kicks from 0.2 fC to 0.5 fC then lowered the banks' share to 2.3% and the buffers' to 0.2%, because part of their small steps was error of the fit and not sensitivity.

The kick sources were periodic PULSE sources, and the ring source then kept firing into the enb section. The fit refused the run because two kicks lay closer than the guard. Every kick source now gives its pulse count.
