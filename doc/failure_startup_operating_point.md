# Start-up bench operating point at slow_cold

The first startup bench computed an operating point with two of its three VDDA rails at 0 V. At slow_cold (-40 C) every npn13G2 then sat at zero current, the kit's self-heating node received NaN, and gmin and source stepping both failed, so the run gave no figure.

The transient now starts from zero with `uic`. Every rail begins at 0 V or is stepped at t = 0, and the first trigger comes 100 ns later, so no case depends on the operating point. The figures at typical and fast_hot did not move by more than a few nanoseconds.
