# Total loading with the measured comparator input

The total-loading model of the Low-Power Mixed-Architecture ADC (Section 6.2, Eq. (6), Table 2) was run once with the paper's sub-ADC load of 50 fF and once with the load of two comparators of this project:

    python3 -m auric.loading
    python3 -m auric.loading --subadc-ff 300.6

The 300.6 fF are twice the 150.3 fF that the load bench measured at inp of the extracted cell at tt in the sign-off run of commit 4e20210 (see `runs/signoff-comparator.md`), because both comparators of a 1.5-bit stage sample the same input. The comparator is not signed off yet, so this load will move with the sizing.

| Nsa | Paper, 50 fF (fF) | Measured, 300.6 fF (fF) |
|---|---|---|
| 2 | 3140 | 4894 |
| 3 | 2880 | 4384 |
| 4 | 2660 | 3913 |
| 5 | 2520 | 3522 |
| 6 | 2540 | 3292 |
| 7 | 2880 | 3381 |
| 8 | 3610 | 3861 |

With the paper's parameters the minimum is at Nsa = 5. With the measured sub-ADC it moves to Nsa = 6, and the total grows by 772 fF, which the MDAC amplifiers of every stage must drive.
