# Comparator evaluating during the held-error read

## What failed

The first held-error deck read -0.243 mV at 0.6 V input at tt with one set of time steps and +0.105 mV with another. The plate settled near -0.243 mV within 20 ns of the track edge and then moved again between 30 ns and 90 ns.

## Cause

The comparator clock was driven through sg13g2_nand2b_2 with its A_N input low. The cell gives Y = A_N | !B, so cmp_clk sat low and the comparator evaluated two equal inputs. It stayed metastable for a time that depended on the step control and then resolved, and its kickback moved the floating top plates.

## Fix

A_N of the clock cell is tied to dvdd, which holds the comparator in reset as injection.sp does. Every step setting then reads -0.243 mV at 0.6 V, and the held plate changes by under 1 uV between 100 ns and 150 ns after the edge at tt and slow_cold (4.7 uV at fast_hot, from leakage). The deck now fails if that change exceeds 20 uV.
