# A small test library of RACER's own cells (tests/test_hierarchy.py): a buffer of two inverter
# instances and a cmim load, to exercise hierarchy in layout, schematic, LVS and extraction.
# Selected with RACER_CELLS=tests/cases/library. The corner tokens and corners are cells/library.yaml's.
top: tiny_buf
cells: [tiny_inv, tiny_buf]     # sizing and sign-off order: a cell after the cells it places
released: false

# The forms of a sign-off (as cells/library.yaml's): short, tt and the two extremes; long, every corner.
forms:
  short: {corners: [tt, ss_hot, ff_cold]}
  long: {corners: all}

# Corner tokens, defined once for all cells, and the corners that combine them.
tokens:
  process: {tt: mos_tt, ss: mos_ss, ff: mos_ff, sf: mos_sf, fs: mos_fs}   # sf: slow n, fast p
  cap: {typ: cap_typ, wcs: cap_wcs, bcs: cap_bcs}
  res: {typ: res_typ, wcs: res_wcs, bcs: res_bcs}
  temp: {room: 27, hot: 125, cold: -40}
  vdd: {nom: 3.3, low: 3.0, high: 3.6}
  rc: {typ: typical}          # klayout-pex's 2.5D engine has one (typical) interconnect corner

# The corners, as cells/library.yaml defines them.
corners:
  tt:      {process: tt, cap: typ, res: typ, temp: room, vdd: nom,  rc: typ}
  ss_hot:  {process: ss, cap: wcs, res: wcs, temp: hot,  vdd: low,  rc: typ}
  ff_cold: {process: ff, cap: bcs, res: bcs, temp: cold, vdd: high, rc: typ}
  ff_hot:  {process: ff, cap: bcs, res: bcs, temp: hot,  vdd: high, rc: typ}
  ss_cold: {process: ss, cap: wcs, res: wcs, temp: cold, vdd: low,  rc: typ}
  sf:      {process: sf, cap: typ, res: typ, temp: room, vdd: nom,  rc: typ}
  fs:      {process: fs, cap: typ, res: typ, temp: room, vdd: nom,  rc: typ}
