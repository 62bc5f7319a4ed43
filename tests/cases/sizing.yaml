# The 20 sizing cases of A7. Each is sized by the engine, built of extracted cells and simulated at tt
# by make sizing-cases. A chain starts at one swd_inv_1; a path is swd_inv_1 into the mux pin, tapers
# and x1 slices. stages or tapers fixes the count, otherwise the engine picks it.
cases:
  # inverter chains, N free
  - {name: chain_20f, kind: chain, load_ff: 20}
  - {name: chain_50f, kind: chain, load_ff: 50}
  - {name: chain_100f, kind: chain, load_ff: 100}
  - {name: chain_300f, kind: chain, load_ff: 300}
  - {name: chain_600f, kind: chain, load_ff: 600}
  - {name: chain_1p, kind: chain, load_ff: 1000}
  - {name: chain_2p, kind: chain, load_ff: 2000}

  # inverter chains, N fixed
  - {name: chain_100f_n2, kind: chain, load_ff: 100, stages: 2}
  - {name: chain_300f_n3, kind: chain, load_ff: 300, stages: 3}
  - {name: chain_300f_n5, kind: chain, load_ff: 300, stages: 5}
  - {name: chain_1p_n4, kind: chain, load_ff: 1000, stages: 4}
  - {name: chain_2p_n5, kind: chain, load_ff: 2000, stages: 5}

  # mux, tapers and x1 slices into the modulator segment
  - {name: tg_cc_300f, kind: path, load_ff: 300, mux: swd_mux2tg_1, pin: A0, slice: swd_slicecc_1}
  - {name: tg_sg_300f, kind: path, load_ff: 300, mux: swd_mux2tg_1, pin: A0, slice: swd_slicesg_1}
  - {name: aoi_cc_300f, kind: path, load_ff: 300, mux: swd_mux2aoi_1, pin: A0, slice: swd_slicecc_1}
  - {name: aoi_sg_300f, kind: path, load_ff: 300, mux: swd_mux2aoi_1, pin: A0, slice: swd_slicesg_1}

  # other loads, the other data input and a fixed taper count
  - {name: tg_cc_150f_a1, kind: path, load_ff: 150, mux: swd_mux2tg_1, pin: A1, slice: swd_slicecc_1}
  - {name: aoi_sg_150f_a1, kind: path, load_ff: 150, mux: swd_mux2aoi_1, pin: A1, slice: swd_slicesg_1}
  - {name: tg_sg_600f, kind: path, load_ff: 600, mux: swd_mux2tg_1, pin: A0, slice: swd_slicesg_1}
  - {name: aoi_cc_600f_t2, kind: path, load_ff: 600, mux: swd_mux2aoi_1, pin: A1, slice: swd_slicecc_1, tapers: 2}
