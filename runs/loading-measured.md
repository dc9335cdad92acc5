# Total loading with the measured comparator input

The total-loading model of the Low-Power Mixed-Architecture ADC (Section 6.2, Eq. (6), Table 2) was run once with the paper's sub-ADC load of 50 fF and once with the load of two comparators of this project:

    python3 -m auric.loading
    python3 -m auric.loading --subadc-ff 287

The 287 fF are twice the 143.5 fF that the load bench measured at inp of the extracted cell at tt (see `runs/signoff-comparator.md`), because both comparators of a 1.5-bit stage sample the same input. The comparator is not signed off yet, so this load will move with the sizing.

| Nsa | Paper, 50 fF (fF) | Measured, 287 fF (fF) |
|---|---|---|
| 2 | 3140 | 4799 |
| 3 | 2880 | 4302 |
| 4 | 2660 | 3845 |
| 5 | 2520 | 3468 |
| 6 | 2540 | 3251 |
| 7 | 2880 | 3354 |
| 8 | 3610 | 3847 |

With the paper's parameters the minimum is at Nsa = 5. With the measured sub-ADC it moves to Nsa = 6, and the total grows by 731 fF, which the MDAC amplifiers of every stage must drive.
