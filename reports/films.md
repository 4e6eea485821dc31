# Film, wire and MIM tables

This report was written by `toric films --report` from the tables under data/films/ that `toric films` measured for tt, ss and ff, and the tt tables are the main ones. The header of every table names the command that made it, here `toric films --process tt`, `toric films --process ss` and `toric films --process ff`. The report also read the kit's resistor model cards and ran ngspice once at tt for res_xhigh_po. The same command draws the change of Rs against temperature at tt into build/reports/film_drift.png.

## Films, wires and the MIM capacitor at tt

Rs and Rend are at 27 °C. Rend holds both ends together. A change is the percent change of Rs, or of R per µm for a wire, against 27 °C.

| Film | Width (µm) | Rs (Ω per square) | Rend (Ω) | Change at -40 °C (%) | Change at 125 °C (%) | Stray C (aF per µm) | Stray C of ends (aF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| res_high_po | 0.35 | 348.230 | 963.314 | -2.851 | 6.147 | 34.57 | 71.91 |
| res_high_po | 0.69 | 324.973 | 525.696 | -2.851 | 6.147 | 73.03 | 151.91 |
| res_high_po | 1 | 324.827 | 379.705 | -2.851 | 6.147 | 105.89 | 220.26 |
| res_high_po | 1.41 | 324.733 | 277.892 | -2.851 | 6.147 | 149.35 | 310.66 |
| res_high_po | 2.85 | 324.616 | 143.226 | -2.851 | 6.147 | 301.99 | 628.15 |
| res_generic_po | 0.33 | 58.051 | 0.000 | -5.595 | 9.549 | 0.00 | 0.00 |
| res_generic_po | 1 | 51.059 | 0.000 | -5.595 | 9.549 | 0.00 | 0.00 |
| res_xhigh_po | 0.35 | 2582.750 | -263.046 | 0.000 | 0.000 | 31.16 | 64.82 |
| res_xhigh_po | 1 | 2119.471 | 6.198 | 0.000 | 0.000 | 100.06 | 208.13 |
| rnwell | 1 | 1700.000 | 0.000 | -6.424 | 22.048 | 0.00 | 0.00 |
| rnwell | 2 | 1700.000 | 0.000 | -6.424 | 22.048 | 0.00 | 0.00 |
| res_generic_l1 | 0.17 | 11.182 | 0.000 | -4.216 | 5.569 | 0.00 | 0.00 |
| res_generic_l1 | 0.5 | 11.896 | 0.000 | -4.216 | 5.569 | 0.00 | 0.00 |
| res_generic_m1 | 0.14 | 0.172 | 0.000 | -21.160 | 31.451 | 0.00 | 0.00 |
| res_generic_m1 | 0.5 | 0.134 | 0.000 | -21.160 | 31.451 | 0.00 | 0.00 |

The models of res_generic_po, rnwell, res_generic_l1 and res_generic_m1 carry no stray capacitance, so their columns read 0.

| Wire | Width (µm) | R (Ω per µm) | Rend (Ω) | Change at -40 °C (%) | Change at 125 °C (%) | C (aF per µm) | C of ends (aF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| li | 0.17 | 65.7754 | 0.000 | -4.216 | 5.569 | 172.27 | 28.22 |
| li | 0.5 | 23.7911 | 0.000 | -4.216 | 5.569 | 184.45 | 83.00 |
| m1 | 0.14 | 1.2277 | 0.000 | -21.160 | 31.451 | 217.61 | 29.96 |
| m1 | 0.5 | 0.2690 | 0.000 | -21.160 | 31.451 | 226.90 | 107.00 |

The MIM table gives C = c_f_per_um2·w·l + c_f_per_um_edge·(w + l) + c_const_f.

| MIM term | At 27 °C | Change at -40 °C (%) | Change at 125 °C (%) |
| --- | --- | --- | --- |
| sky130_fd_pr__cap_mim_m3_1 area term (fF per µm²) | 2.0000 | 0.000 | 0.000 |
| sky130_fd_pr__cap_mim_m3_1 edge term (fF per µm) | 0.3000 | 0.000 | 0.000 |
| sky130_fd_pr__cap_mim_m3_1 constant (fF) | 0.0450 | 0.000 | 0.000 |

## ss and ff

R is Rs in Ω per square for a film and R in Ω per µm for a wire, at 27 °C.

| Table | Width (µm) | R at ss | Rend at ss (Ω) | Change at -40 °C, ss (%) | Change at 125 °C, ss (%) | R at ff | Rend at ff (Ω) | Change at -40 °C, ff (%) | Change at 125 °C, ff (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| res_high_po | 0.35 | 336.868 | 939.284 | -2.851 | 6.147 | 360.384 | 988.652 | -2.851 | 6.147 |
| res_high_po | 0.69 | 319.867 | 518.606 | -2.851 | 6.147 | 330.246 | 532.984 | -2.851 | 6.147 |
| res_high_po | 1 | 321.290 | 376.006 | -2.851 | 6.147 | 328.444 | 383.478 | -2.851 | 6.147 |
| res_high_po | 1.41 | 322.217 | 275.909 | -2.851 | 6.147 | 327.288 | 279.905 | -2.851 | 6.147 |
| res_high_po | 2.85 | 323.368 | 142.698 | -2.851 | 6.147 | 325.875 | 143.758 | -2.851 | 6.147 |
| res_generic_po | 0.33 | 63.119 | 0.000 | -5.595 | 9.549 | 53.736 | 0.000 | -5.595 | 9.549 |
| res_generic_po | 1 | 52.278 | 0.000 | -5.595 | 9.549 | 49.896 | 0.000 | -5.595 | 9.549 |
| res_xhigh_po | 0.35 | 2582.750 | -263.046 | 0.000 | 0.000 | 2582.750 | -263.046 | 0.000 | 0.000 |
| res_xhigh_po | 1 | 2119.471 | 6.198 | 0.000 | 0.000 | 2119.471 | 6.198 | 0.000 | 0.000 |
| rnwell | 1 | 1662.592 | 0.000 | -6.424 | 22.048 | 1739.130 | 0.000 | -6.424 | 22.048 |
| rnwell | 2 | 1681.088 | 0.000 | -6.424 | 22.048 | 1719.343 | 0.000 | -6.424 | 22.048 |
| res_generic_l1 | 0.17 | 11.182 | 0.000 | -4.216 | 5.569 | 11.182 | 0.000 | -4.216 | 5.569 |
| res_generic_l1 | 0.5 | 11.896 | 0.000 | -4.216 | 5.569 | 11.896 | 0.000 | -4.216 | 5.569 |
| res_generic_m1 | 0.14 | 0.172 | 0.000 | -21.160 | 31.451 | 0.172 | 0.000 | -21.160 | 31.451 |
| res_generic_m1 | 0.5 | 0.134 | 0.000 | -21.160 | 31.451 | 0.134 | 0.000 | -21.160 | 31.451 |
| li wire | 0.17 | 65.7754 | 0.000 | -4.216 | 5.569 | 65.7754 | 0.000 | -4.216 | 5.569 |
| li wire | 0.5 | 23.7911 | 0.000 | -4.216 | 5.569 | 23.7911 | 0.000 | -4.216 | 5.569 |
| m1 wire | 0.14 | 1.2277 | 0.000 | -21.160 | 31.451 | 1.2277 | 0.000 | -21.160 | 31.451 |
| m1 wire | 0.5 | 0.2690 | 0.000 | -21.160 | 31.451 | 0.2690 | 0.000 | -21.160 | 31.451 |

The MIM area term is 2.0000 fF per µm² at ss and 2.0000 fF per µm² at ff.

## Documented figures beside Toric's

The documented figures come from *Resistors, Capacitors and Varactors on a Chip*, section by section as below. Toric's are at tt. A Toric figure agrees when it rounds to the documented one, that is when the two differ by at most half a unit in the last digit that the document prints.

From *Resistors, Capacitors and Varactors on a Chip*, section Sheet Resistance and Squares, at 27 °C.

| Figure | Documented | Toric | Toric minus documented | Agrees |
| --- | --- | --- | --- | --- |
| p+ poly strip 1 µm wide, 10 squares (Ω) | 3628 | 3627.98 | -0.02 | yes |
| p+ poly strip 1 µm wide, 20 squares (Ω) | 6876 | 6876.25 | 0.25 | yes |
| p+ poly Rs at 1 µm (Ω per square) | 324.8 | 324.827 | 0.027 | yes |
| p+ poly both ends at 1 µm (Ω) | 380 | 379.71 | -0.29 | yes |
| gate poly Rs at 0.33 µm (Ω per square) | 51.1 | 58.051 | 6.951 | no |
| gate poly Rs at 1 µm (Ω per square) | 51.1 | 51.059 | -0.041 | yes |
| n-well Rs at 1 µm (Ω per square) | 1700 | 1700.00 | 0.00 | yes |
| n-well Rs at 2 µm (Ω per square) | 1700 | 1700.00 | 0.00 | yes |
| p+ poly change of Rs at -40 °C (%) | -2.7 | -2.851 | -0.151 | no |
| p+ poly change of Rs at 125 °C (%) | 5.9 | 6.147 | 0.247 | no |
| gate poly change of Rs at -40 °C (%) | -5.6 | -5.595 | 0.005 | yes |
| gate poly change of Rs at 125 °C (%) | 9.5 | 9.549 | 0.049 | yes |
| n-well change of Rs at -40 °C (%) | -6.4 | -6.424 | -0.024 | yes |
| n-well change of Rs at 125 °C (%) | 22.0 | 22.048 | 0.048 | yes |

The document does not state the width of its gate poly figure of 51.1 Ω per square. Toric's Rs is 58.05 Ω per square at 0.33 µm and 51.06 Ω per square at 1 µm, and only the value at 1 µm agrees. The document does not state the width of its n-well figure of 1700 Ω per square. Toric's Rs is 1700.00 Ω per square at 1 µm and 1700.00 Ω per square at 2 µm, and every width agrees.

From *Resistors, Capacitors and Varactors on a Chip*, sections Sheet Resistance and Squares and Temperature and Voltage Coefficients, against 27 °C. The strips are 1 µm wide, ends included, as in the strip of the first section.

| Film | At (°C) | Documented (%) | Toric Rs (%) | Toric 10-square strip (%) | Toric 20-square strip (%) | Toric figures that agree with both |
| --- | --- | --- | --- | --- | --- | --- |
| p+ poly | -40 | -2.7 and -2.727 | -2.8515 | -2.6161 | -2.7273 | 20-square strip |
| p+ poly | 125 | 5.9 and 5.879 | 6.1466 | 5.6392 | 5.8789 | 20-square strip |
| gate poly | -40 | -5.6 and -5.595 | -5.5947 | -5.5947 | -5.5947 | Rs, 10-square strip and 20-square strip |
| gate poly | 125 | 9.5 and 9.549 | 9.5485 | 9.5485 | 9.5485 | Rs, 10-square strip and 20-square strip |
| n-well | -40 | -6.4 and -6.424 | -6.4239 | -6.4239 | -6.4239 | Rs, 10-square strip and 20-square strip |
| n-well | 125 | 22.0 and 22.05 | 22.0476 | 22.0476 | 22.0476 | Rs, 10-square strip and 20-square strip |

The document says "Each value comes from two lengths, so the ends cancel. Changes are against 27 °C." Its p+ poly changes match Toric's 20-square strip, ends included, to within 0.0003 points at -40 °C and 0.0001 points at 125 °C. Toric's Rs, the body alone with the ends cancelled, is off by 0.124 points at -40 °C and 0.268 points at 125 °C. So the documented p+ poly changes are those of the whole 20-square strip and not those of Rs.

From *Resistors, Capacitors and Varactors on a Chip*, section MIM, MOM and MOS Capacitors, at 27 °C.

| Figure | Documented | Toric | Toric minus documented | Agrees |
| --- | --- | --- | --- | --- |
| cap_mim_m3_1 plate 10 µm × 10 µm (fF) | 206.0 | 206.045 | 0.045 | yes |
| the 10 µm × 10 µm plate over its area (fF per µm²) | 2.06 | 2.0605 | 0.0005 | yes |
| area term alone (fF per µm²) | 2.06 | 2.0000 | -0.0600 | no |

At 10 µm × 10 µm the edge term gives 6.000 fF and the constant 0.045 fF of the 206.045 fF plate. The document's 2.06 fF per µm² is the whole plate over its area, edges included, while the area term alone is 2.000 fF per µm².

## res_xhigh_po and the model cards

The temperature coefficients below were read from the kit's resistor model cards. A card's change follows R(T) = R0 (1 + tc1 (T - tnom) + tc2 (T - tnom)²) against 27 °C. ngspice's change of a body is that of Rs in the tt table. ngspice's change of the heads of res_xhigh_po comes from a direct ngspice run at tt that reads each head and the body apart from the inner nodes of strips of 10 and 20 squares at 1 V and 1 mV, at -40, 27 and 125 °C.

| Card | Subcircuit | Part | Width (µm) | tc1 (1/°C) | tc2 (1/°C²) | tnom used (°C) | tref on card | Card at -40 °C (%) | Card at 125 °C (%) | ngspice at -40 °C (%) | ngspice at 125 °C (%) | Coefficient |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| rnwell | none | body | 1 | 0.001483 | 7.824e-06 | 27 (ngspice's own) | 30 | -6.4239 | 22.0476 | -6.4239 | 22.0476 | applied |
| sky130_fd_pr__res_generic_l1 | none | body | 0.5 | 0.0006045 | -3.693e-07 | 27 (ngspice's own) | 30 | -4.2159 | 5.5694 | -4.2159 | 5.5694 | applied |
| sky130_fd_pr__res_generic_m1 | none | body | 0.5 | 0.003179 | 3.094e-07 | 27 (ngspice's own) | 30 | -21.1604 | 31.4513 | -21.1604 | 31.4513 | applied |
| rbody_model | sky130_fd_pr__res_high_po | body | 1 | 0.000514 | 1.22e-06 | 30 | none | -2.8515 | 6.1466 | -2.8515 | 6.1466 | applied |
| resbody | sky130_fd_pr__res_xhigh_po | body | 0.35 | -0.00247 | 2.7e-06 | 25 | none | 17.7763 | -21.6136 | 0.0000 | 0.0003 | not applied |
| resbody | sky130_fd_pr__res_xhigh_po | body | 1 | -0.00247 | 2.7e-06 | 25 | none | 17.7763 | -21.6136 | 0.0000 | 0.0002 | not applied |
| reshead | sky130_fd_pr__res_xhigh_po | heads | 0.35 | -0.00043 | -1.3e-05 | 25 | none | -2.6087 | -17.2245 | -2.6087 | -17.2245 | applied |
| reshead | sky130_fd_pr__res_xhigh_po | heads | 1 | -0.00043 | -1.3e-05 | 25 | none | -2.6087 | -17.2245 | -2.6087 | -17.2245 | applied |

The cards rnwell, sky130_fd_pr__res_generic_l1 and sky130_fd_pr__res_generic_m1 set tref = 30 and no tnom. About 27 °C they give ngspice's change within 6.7e-09 points at -40 and 125 °C. About their tref they would be off by 0.023 points or more, so ngspice 45 does not use tref as their nominal temperature.

The rule counts a card's coefficient as applied when ngspice's change is within 10 % of the card's change at both -40 and 125 °C, and as not applied when it is below 10 % of it at both. Any other result stops the report as undecided.

**ngspice 45 does not apply the temperature coefficient of the body of res_xhigh_po (card resbody), and applies that of its heads (card reshead), at both widths.**

Rend of res_xhigh_po at tt and 27 °C splits as below. The body's intercept is taken at 1 mV, where the voltage coefficient has almost no effect, and the voltage coefficient's share is the body's intercept at 1 V less that at 1 mV.

| Width (µm) | Rend in the table (Ω) | Two heads (Ω) | Body intercept at 1 mV (Ω) | Voltage coefficient at 1 V (Ω) | Sum (Ω) |
| --- | --- | --- | --- | --- | --- |
| 0.35 | -263.05 | 223.69 | -436.66 | -50.08 | -263.05 |
| 1 | 6.20 | 159.75 | -125.42 | -28.13 | 6.20 |

At 0.35 µm Rend is negative, -263.05 Ω. The voltage coefficient gives -50.08 Ω of it, because the strips of 10 and 20 squares see different fields at 1 V. The body's intercept at 1 mV gives -436.66 Ω and the heads 223.69 Ω, so the negative Rend comes mostly from the body's intercept. The kit's subcircuit, as read for this report, computes the body from a length shorter than the drawn one, and such a body gives a negative intercept.

Toric keeps res_xhigh_po out of nets because its resistance moves by about 10 % with its voltage (*Design review findings*, section First review, finding R9). The runs here reach 1 V only. Between 1 mV and 1 V the body of the 10-square strip changes by -0.151 % at 0.35 µm and -0.094 % at 1 µm.

## Temperatures outside the tables

Temperatures outside -40 to 125 °C are not in the tables. `toric films --temp T` computes them by a direct ngspice run and marks each such figure as an extrapolation of the models.
