# Layout: MIM unit array too dense for the capm rules

The first drawing of the C0 banks placed the 2.2 um units at a row pitch of 3.4 um. The KLayout deck reported 198
capm.2b errors (bottom plates closer than 1.2 um) and Magic 396 capm.11 errors (a MIM cap closer than 1.34 um to
an unrelated metal 3 plate). A via from metal 4 to metal 5 drawn over a unit's top contact was refused as well,
because it partly overlaps the contact of the generated subcell.

The generator draws the bottom plate 0.2 um beyond the cap above and below it, so a 3.4 um pitch leaves only
0.8 um between plates and 1.0 um from a cap to the next plate.

The rows now sit at 3.9 um and the columns at 6.4 um. The via to metal 5 sits on a metal 4 tab left of the top
contact, which touches the contact's edge without covering it. Both banks pass both decks.
