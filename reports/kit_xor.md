# oxrail cells against the sky130_fd_sc_hd kit (XOR)

Written by scripts/kit_xor.py. Kit GDS `sky130_fd_sc_hd.gds`, widths from the kit LEF SIZE (`sky130_fd_sc_hd.lef`);
oxrail widths from the 235/4 boundary. Both cells at their lower-left boundary corner,
flat merged shapes on 65/20 diff, 65/44 tap, 66/20 poly, 67/20 li1, 68/20 met1.
A cell equals a kit cell when every one of those XORs is empty.

| oxrail cell | width um | kit cells compared | nearest kit cell | XOR area um2 (diff/tap, poly, li1, met1) | own area um2 | equals a kit cell |
|---|---|---|---|---|---|---|
| oxrail__cinv_1 | 2.300 | 21 | sky130_fd_sc_hd__nand2b_1 | 25.3158 (6.2292, 6.2249, 7.0911, 5.7705) | 21.4749 | no |
| oxrail__inv_1 | 1.380 | 12 | sky130_fd_sc_hd__inv_1 | 6.7472 (1.5817, 0.7473, 2.8834, 1.5348) | 5.6155 | no |
| oxrail__mux2_1 | 1.380 | 12 | sky130_fd_sc_hd__inv_2 | 8.8056 (3.0305, 1.5434, 2.5113, 1.7204) | 7.4287 | no |
| oxrail__nand2_1 | 1.380 | 12 | sky130_fd_sc_hd__clkinv_1 | 7.7911 (1.7016, 1.3426, 3.1071, 1.6398) | 6.5890 | no |
| oxrail__nor2_1 | 1.380 | 12 | sky130_fd_sc_hd__clkinv_1 | 9.4821 (2.5008, 1.5289, 3.2786, 2.1738) | 8.5574 | no |
| oxrail__tap_1 | 0.460 | 5 | sky130_fd_sc_hd__fill_1 | 0.9578 (0.1558, 0.0000, 0.3604, 0.4416) | 0.8592 | no |
