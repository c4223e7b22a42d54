Model ring forced short steps through its wire load
===================================================

With an 8 fF wire capacitor on its output, as the top level has, the model ring with a sharp tanh edge set about 50 time points a cycle against 10 without it (ring and divider alone, tt_027C_1v80, model). The capacitor's truncation error follows the third derivative of the edge. The ring now gives a full-swing sine, which the divider's bridge reads as well, and the deck's maximum step is no shorter than half a ring period, so that the ring's own step bound sets two to five points a cycle.
