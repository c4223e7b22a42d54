Bias chain flicker carried as one power law
===========================================

The budget added the flicker densities of every device in the ring's bias chain at its two .noise points (10 kHz and 25 MHz) and carried that sum between the points as one power law. The devices do not share a slope. The flicker of the bias cell and of the floor diode xmbd reaches the ring through the floor filter near 1.5 kHz, so it falls much faster than 1/f, while that of the nd diode and the floor mirror xmbm falls close to 1/f. A straight line in log scale through the summed points lies above the sum of the devices' own lines across the middle of the band, which is where the loop's high-pass lets the chain through.

Each device is now carried on its own power law between the two points, and the densities are added afterwards. The unit test sets two flicker sources of 1/f and 1/f^3 and checks the sum at 1 MHz, where the single line lies a third too high.
