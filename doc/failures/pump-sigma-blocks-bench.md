# Pump code current sigma in the blocks bench

The architecture holds the pump's code current sigma over sixteen seeds to 1.4% at the codes that the trim chooses, so that three times it closes the bandwidth stack. The blocks bench measures it (benches/pump_seeds.sp, seeds 1 to 16, mismatch on every device of the bias block and the pump) and hands three times the worst figure to the model. On the present pump it misses by a factor of about 40.

| Corner | pump_sigma_pct, codes 3 to 11 | pump_sigma_other_pct | Stack over the ratios | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_deg |
|---|---|---|---|---|---|---|
| tt | 58.94 | 55.53 | 187.7 to 188.3% | 0 | 19.78 | 0 |
| ss | 48.80 | 45.81 | 161.3 to 162.7% | 0 | 17.50 | 0 |
| ff | 69.09 | 65.48 | 218.6 to 219.5% | 0 | 22.59 | 0 |

The figures are from `signoff sim signoff/hebilock.toml blocks --corner CORNER` on the schematic, with the model run on the parameter file that the bench wrote. At codes 3 to 11 the sigma runs from 39.7% to 58.9% on the up source and from 37.7% to 54.5% on the down sink at tt, and from 32.2% to 48.8% at ss and 43.4% to 69.1% at ff over both sides. It is least at code 7 and worst at code 8, the first code with trim bit 3 set, at every corner. The model's trim picked codes 5 and 6 at tt, 6 and 7 at ss and 5 at ff, all inside codes 3 to 11, so no code was added.

The cause is the one that the design review found (R24). Each of the pump's current-defining devices is a single instance with its own 12 mV offset at low overdrive, and every code current passes through three mirrors in series. Three sigmas of about 60% exceed the whole pump current, so the low end of the stack has no current, and the model gives that loop no bandwidth and no margin.

The fix is the pump's redesign under the multiplier rule, with degenerated or series-parallel groups, as the architecture has it. The bench and the model take the redesigned pump's figure without change. No redesigned pump was run with this bench.
