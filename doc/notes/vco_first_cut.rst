VCO first cut
=============

The first cut of bosc_vco mirrored the V-to-I current 1:1 into each starved stage, so the ring ran almost unstarved. Its fixed delay then dominated, and at tt the gain at vctl fell from 117 to 56 MHz/V between 2.0 and 2.5 V while the ring ran near 500 MHz and drew about 350 uA (ad-hoc sweep on the schematic, vctl from a bench source). A lower mirror ratio to the stages, a V-to-I current near 40 uA and a matched fixed current subtracted at itrim are the next steps. The ring's DC operating point is balanced and does not oscillate, so every bench with a VCO starts it with an initial condition on one ring node.
