Ring buffers drawing current in power-down
==========================================

With only node 0 of each ring held low in power-down, the other four nodes floated to mid-rail and
the long-channel first stages of their buffers conducted. An ad-hoc transient of the three
schematics with pd high drew 3.7 uA from VIN in ``ddr_vco_pair`` at tt and at ff, 85 C.

Every ring node is now held at the level it has in a static ring broken at node 0: nodes 0, 2 and
4 low, nodes 1 and 3 high. Power-down current of the three cells is now 0.55 uA at ff, 85 C,
1.98 V, and the ring starts from pd release as a single edge leaving node 0.
