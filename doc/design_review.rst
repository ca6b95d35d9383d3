Second design review
====================

Case 1: headroom budgeted only at -40 C
---------------------------------------
The case holds for the plan. At 1.62 V and 125 C, constant-gm bias roughly doubles
the load's Vdsat while VCM stays high, so image rejection could fail even though
every locked row passes. The project now keeps its own row,
``image_rejection_supply_temp``, over the fo_drift grid of supply and temperature
at each process corner. At tt_1v80_27 it gives 21.40 to 21.92 dB (signoff sim ac,
2026-12-22). The ss and ff process corners have not been run yet and stay on
``signoff/pending``.
