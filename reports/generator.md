# The layout generator's search, cell by cell

Written by avlatch.layout.benchmark (`make generator`); do not edit. Each cell is drawn by `avlatch build CELL --search`, which leaves out the catalog's recorded placement, in a process of its own with one thread. The search routes at most 200 placements. The times are wall times of runs made side by side, one per core.

Run: `make generator` at commit 5d8d523, 2026-12-21, 2 processes side by side.

| cell | placements tried | seconds | result |
|---|---|---|---|
| av_c2_1 | 1 | 2 | drawn |
| av_c2_2 | 14 | 35 | drawn |
| av_c2_4 | 1 | 2 | drawn |
| av_c2r_1 | 67 | 129 | drawn |
| av_cd2_1 | 6 | 30 | drawn |
| av_cfglat_1 | 1 | 3 | drawn |
| av_drmux2_1 | 3 | 22 | drawn |
| av_drmux2_2 | - | 1 | not drawn: avlatch build: av_drmux2_2: fallback layout path failed: av_drmux2_2: no placement routes (64 tried; last: gates m_T m_T A1_T S S_N A0_T S A1_F A0_F S_N S m_F m_F, width 8.74 um: pin X_T: fewer than two free met1 crossings) |
| av_sbtbuf_2 | 6 | 19 | drawn |
| av_sbtbuf_4 | 9 | 30 | drawn |
| av_th23_1 | 6 | 30 | drawn |

10 of 11 cells drawn; 9 within 200 placements and 2 minutes.
