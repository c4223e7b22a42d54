Monitor discharge fired after preset
====================================

The reference-halving flop was first set by preset, so the discharge window
flop sampled a high level during preset. After preset was released, the next
reference high time ran a discharge whenever the comparator's last bit was 1,
and the first cycle started about 86 mV below vmid instead of at vmid (timemon
bench, tt_027C_1v80, schematic). Preset now resets the flop, which holds the
window low, and the first cycle opens on the first reference edge after
preset falls.
