# crossings: misses new in crossings run X5

Run: `python3 doc/crossings.py run 5 build/crossings` on 2baa824, 2026-12-23 (doc/crossings.md),
against make crossings on ddd506a (2026-12-22), and the model bench runs that made the logic
bench's plants on 89a7890's cells (2026-12-23).

| setting | bench | row | figure | limit | before |
|---|---|---|---|---|---|
| ff, 125 °C, 0.735 V (new) | ring | band_cover | 28.71 % | at most 15 % | not run |
| ss, -40 °C, 0.735 V | model | zeta_n16 | 0.9272 | 0.6..0.9 | 0.811 |
| ff, passives 1.2 | div | divider | no figure: the power deck stopped, "Timestep too small" at 0.5165 ns, node op | at most 0 | met |
| tt, -40 °C, 0.735 V | model | zeta_n16 | 0.9039 | 0.6..0.9 | not run |
| tt, 125 °C, 0.735 V | model | fn_n16 | 8.879 MHz | 9..16 MHz | not run |

Cause: band_cover: band 0's preset rises about 18 % from -40 to 125 °C at ff, and it judges the
preset's gap, not reach. Band 0 reaches the target (band_margin 7.88 %), and start-up keeps it for
its reach (notes/startup-end-band-reach.md). The other four causes were not looked into.

Fix: none yet. Pending rows crossings-band-cover, crossings-zeta-n16, crossings-div-power and
crossings-tt-model.
