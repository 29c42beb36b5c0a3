# Layout: TAP_2M5 beside TAP_10M

The extracted TAP_10M carried 16.6 fF against a budget of 10 fF, 2.9 fF of it to TAP_2M5.

The R0 array ended with the last units of all three strings and every discharge switch stood to its right, so the
TAP_2M5 strap ran the whole length of the 10 MHz switches beside TAP_10M.

The 10 MHz leg is now numbered from the other end, so XR10M_4 opens the array with its eight switches to its left,
and the 2.5 MHz switches and the replica stay at the right end. TAP_10M is 13.9 fF with no coupling to TAP_2M5,
and TAP_2M5 fell from 8.9 fF to 4.3 fF.
