# Layout: a rerun drew over the previous layout

After the row pitch of the C0 banks was changed, DRC still reported via4 spacing errors at the old 3.4 um
pitch, which the script no longer drew.

Magic's `load` reads fll_frontend.mag if it exists, so each batch run painted the new layout over the one left in
build/layout by the run before.

The script now deletes the .mag and .gds files in build/layout before it loads the top cell, and the make rule
removes the GDS first and fails when Magic writes none, because a batch run of Magic exits with status 0 after a
script error.
