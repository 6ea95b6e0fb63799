# η per flavour and geometry

reports/eta.csv was written by `make eta` with 2 workers on 2026-12-20 at commit a779750, and a run with
4 workers wrote the same file. It holds 22 devices: the eight flavours at their reference geometries,
every (W, L) of the six extracted cells as drawn, and every group of their parallel fingers merged. Each
row comes from the same 100 samples of the tt_mm section, on seeds 1 to 100. `make eta-check` rebuilds
the table into build/eta/ in every CI run and requires it to equal the committed one field by field. The
method is in doc/method.rst (Threshold voltage and η).

| flavour | W/L (µm) | mult | mean Vth (mV) | σVth0 (mV) | 95% interval (mV) | η (mV) |
|---|---|---|---|---|---|---|
| nfet_01v8 | 1/0.15 | 1 | 679.0 | 19.66 | 17.26 to 22.83 | 1.932 |
| nfet_01v8_lvt | 1/0.15 | 1 | 598.3 | 15.85 | 13.91 to 18.41 | 1.255 |
| pfet_01v8 | 1/0.15 | 1 | 735.9 | 15.90 | 13.96 to 18.47 | 1.264 |
| pfet_01v8_lvt | 1/0.35 | 1 | 329.0 | 15.99 | 14.04 to 18.57 | 1.278 |
| pfet_01v8_hvt | 1/0.15 | 1 | 873.9 | 12.16 | 10.67 to 14.12 | 0.739 |
| pfet_g5v0d10v5 | 1/0.5 | 1 | 894.7 | 15.36 | 13.49 to 17.85 | 1.180 |
| special_nfet_01v8 | 0.36/0.15 | 1 | 650.9 | 30.55 | 26.82 to 35.49 | 4.666 |
| nfet_g5v0d10v5 | 1/0.5 | 1 | 780.6 | 11.83 | 10.39 to 13.74 | 0.700 |
| nfet_01v8 | 0.42/0.15 | 8 | 691.7 | 18.35 | 16.11 to 21.32 | 1.684 |
| pfet_01v8_hvt | 1/0.15 | 12 | 870.9 | 3.93 | 3.45 to 4.57 | 0.077 |

The last two rows are the merged nFET and pFET of clkinv_8. Every flavour varies, so none takes the η → 0
limit. The kit scales the nfet_01v8 mismatch term by a geometry factor inside its delvto line (4.15 at
0.42/0.15), which is why that flavour drawn at 0.42/0.15 spreads by 58.2 mV.

In tests/test_eta.py the σVth0 of the two merged devices is held against the kit's mismatch term times
the sensitivity of Vth to delvto, within 20%. A run of that test on 2026-12-20 printed 20.03 mV for the
nFET against 18.35 mV in the table, and 3.80 mV for the pFET against 3.93 mV.

## Weibull defect count

With the reference's single-defect fits, an exponential of mean η = 2.9 mV and a Weibull of scale
η = 4.1 mV and shape β = 1.51, one defect shifts Vth by 2.9 mV on average in the first case and by
4.1·Γ(1 + 1/1.51) = 3.698 mV in the second. For the same mean shift the Weibull case therefore needs
2.9/3.698 = 0.784 of the exponential count of defects, 21.6% fewer, against the reference's figure of
about 22% (Relevance of non-exponential single-defect-induced threshold voltage shifts for NBTI
Variability, Fig. 4 and 6). The figure comes from `jigaged.spread.weibull_reduction`, and
tests/test_spread.py requires the one written here to equal it. It is not gated.
