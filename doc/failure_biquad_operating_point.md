# Operating point of the biquad at fast_hot

The cmfb bench did not find an operating point at fast_hot ("timestep too small" after gmin stepping). The HBT self-heating node returned NaN during the source stepping from zero. Nodesets of 1.55 V on every integrating node and sense node fix it, and the same nodesets are in biquad_ac.

The first loop-gain runs used 1 kH and 1 F to break the sense inputs. At slow_cold this gave a noisy, non-physical response above 1 MHz and a phase that wrapped by 360 degrees. With 100 H and 1 mF and a sweep from 100 kHz the response is smooth at all three corners.
