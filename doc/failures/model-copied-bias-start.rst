Copied lane subcircuits kept rx_lane's bias start
=================================================

Once rx_lane started its bias nodes from its own parameters (``.ic`` lines reading bias_ref_top, bias_amp_out,
bias_vbn_raw and bias_vbn_dly), the model and lane benches stopped at once at every corner with "Undefined parameter
[bias_ref_top]" and then, with that line removed, with ".ic syntax error" in the data deck (whole CI run of
2026-12-20, then ``signoff sim signoff/damrx.toml model --corner tt``). The characterisation copies rx_lane's body
into smaller subcircuits that have no such parameters, and the front subcircuit also kept the one-shot cells'
``.ic`` line after their instances had been cut out. The decks that place the whole rx_lane had a second problem:
rx_lane's default (tt) start and the deck's own settled start both set the same nodes.

The copies now keep only the ``.ic`` entries of instances and nets they still hold, and every deck that places the
whole rx_lane passes the corner's settled values onto the Xlane line as rx_lane's parameters, so each node starts
from one value. The model bench at tt then ran end to end (training 10001 word clocks, margin 0.467 UI).
