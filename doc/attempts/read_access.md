# read_access: clock edge to latched output <= 5 ns at ss, 1.4 V, both temperature ends, extracted column

The locked row judges the march's worst read (t_access_ns). Figures below name their run: the march in the
clean-clone CI run (README), or the nbl bench, whose reads follow a write of the opposite data (design
review C6), read by the times of WLEN, the wordline, SAE and Q at 50% from CLK rising at 50%.

## Attempt 1 (first cut, before this issue): 5.73 ns, schematic
SAE four gates after the replica wordline with an hvt driver: the bitline split at SAE was 1.2 to 1.9 V.

## Attempt 2 (design review C1): 5.21 ns schematic, 5.63 ns extracted
`signoff sim signoff/sram16x16.toml nbl --corner ss --at vdd=1.4 --at temp=-20` (schematic, then with the
drawn column). SAE from one complex gate and a pfet_01v8 driver; CKD from a replica register instead of a
long-channel chain; the StrongARM's pair and latch sized for the offset row. On the schematic: WLEN 2.76 ns,
wordline 3.77 ns, SAE 4.52 ns, Q 5.21 ns. With the extracted column the sense amplifier's wires (OUTL, OUTR,
S, R, 2.6 to 4.6 fF each) took SAE to Q from 0.69 to 1.0 ns and the 128 um wordline 0.1 ns more.

## Attempt 3: 5.44 ns extracted (nbl), 4.7 ns at 85 C
Same command on the drawn column. The SR latch's read-edge PMOS as pfet_01v8 at L 0.18 um (1.3 times an hvt
PMOS's drive for 1.4 nA per um of leakage; at L 0.15 um it leaks 57 nA per um), the SAE driver at L 0.18 um,
the sense amplifier's tail back to 1.5 um for the offset row. The 150 ps margins of T1 and T3 at 1.98 V come
from poly-resistor delays, which cost about the same at 1.4 V, instead of gates, which cost four times more
there. Times at ss, 1.4 V, -20 C: WLEN 2.63 to 2.78 ns, wordline 3.75 to 3.90 ns, SAE 4.50 to 4.66 ns, Q
5.42 to 5.44 ns. The march's figure from the CI run is in the README.

## Analysis
At ss, 1.4 V, -20 C the path is: clock buffer and register clock-to-output about 1.3 ns, the static
predecoder (three gates) 0.45 ns, T1's margin and WLEN's gate 0.5 ns, the decoder to the wordline 1.1 ns,
the replica wordline to SAE with T3's margin 0.75 ns, the StrongARM, SR latch and output 0.8 ns. Gate delays
there are about four times those at ff, 1.98 V, -20 C, where T1 and T3 hold only their 150 ps; so every
margin bought with gates costs 0.6 ns at the slow end. What is left to take: registering the predecoded
address lines (eight flip-flops of one-hot predecode in place of four address bits) removes the static
predecoder from T1 (about 0.45 ns); that changes the logic's outputs and its bench, and is not done here.
Status: pending, best figure as in the README.

## Attempt 4 (revision 2, issue 11): 3.685 ns at ss, 1.4 V, -20 C, extracted column; met
The input registers became latches that are open in the low phase (sram_ctrl), so the address is decoded
before CLK rises and the read starts from the clock edge: WLEN rises from CK once PRE_B is above its
detector's threshold (T2), with no delayed clock. SAE and the read wordline's close come from a replica
bitline of four cells in sram_timing.

Runs, each `signoff sim signoff/sram16x16.toml march --corner ss --at vdd=1.4 --at temp=T` on 16 extracted
columns with the routed logic:
- -20 C, commit da8e222: bits_ok 512, t_access_ns 3.6846.
- 85 C, commit 8edbab4: bits_ok 512, t_access_ns 3.3615.

The nbl bench's stages at ss, 1.4 V, -20 C on commit 9858b34 (every read): CLK to WLEN 1.15 to 1.16 ns,
WLEN to the wordline's 50% 0.79 to 0.80 ns, the wordline's 10-90% rise 0.31 ns, the wordline's 50% to SAE
1.05 to 1.06 ns, SAE to Q 0.70 to 0.77 ns; t_access 3.70 to 3.79 ns. Status: met; the row leaves the
pending list.
