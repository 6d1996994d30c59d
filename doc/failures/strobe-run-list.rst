Strobe bench run list read as one value
=======================================

The first version of the strobe bench's script gave each short deck its run as ``compose run_list values 3 -1``,
with -1 ending the list. ngspice read ``3 -1`` as the expression 3 - 1, so the list became the scalar 2, and
indexing it stopped the loop with "indexing a scalar (run_list)" (``signoff sim signoff/damrx.toml strobe --corner
tt``, 2026-12-21). A list of one value fails the same way, since ngspice can't index a vector of one.

The list now ends in 6, one past the deck's last run, and the loop runs while the entry is below the run count.
The script's unit tests check the list it writes, and a small deck checked that ``compose run_list values 3 6``
runs run 3 alone.
