Noise budget running the pump at a lower code
=============================================

The divider and detector deck of the noise budget sets the pump's current
code as icp_a over the 10 uA unit. Once the model's pump was scaled by its
charge share, icp_a carried that share as well, so the deck ran the pump
below the code of the loop. At tt_027C_1v80 and N = 24 the logic's code 6
(62.9 uA DC) with a share of 0.712 gave round(4.48) = 4, and at
ss_125C_1v71 code 11 gave 8. The pump noise was then read at the lower code
and referred to the loop through the scaled current. The figures of the model
bench runs at commit ac6ab4d and of the CI run of commit e977200 carry this.

The model bench now passes the logic's code (icp_code) with the loop values,
and the deck takes it in place of the quotient. The quotient stays for the
budget's own run on the design values, which have no code.
