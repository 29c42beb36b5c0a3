# Layout: unused gate contact below the metal 1 area rule

The generator draws a gate contact above and below every transistor. Only the lower one is wired, and on the
38 devices with a gate shorter than 0.5 um the upper one stayed a lone pad of 0.29 um by 0.23 um. Both decks
reported it under the minimum metal 1 area of 0.083 um².

Turning the upper contact off in the generator (topc 0) moves the device 0.155 um off the centre of its cell,
while the script places every stub from the centre of the cell.

The script keeps both contacts and grows the upper pad to 0.29 um by 0.29 um, upwards, away from the source and
drain stripes.
