Range steps below the bank ratio
================================

After the unit capacitor was cut to bring the bank ratio within a range down to about 1.4, the first range legs (1.3, 2.15 and 4.5 um) gave range steps of only 1.36 to 1.44 at tt_027C_1v80 and 1.34 to 1.43 at ss_125C_1v71. Band 31 then ran faster than band 32, and band 47 faster than band 48 at the slow corner. The ring is partly current-limited in the upper ranges, so frequency rises only as about the 0.5 to 0.7 power of the leg current there. The legs were widened to 1.5, 3.5 and 9.4 um, which gives range steps of about 1.45 to 1.6 at the three corners.
