# Held coarse string diagnostics

These records choose the temperature law of the coarse DAC's tap step for a string that
hangs from vdd and is fed from below by a current. Today's string runs from vdd to vss, so
its step follows the supply. They are diagnostics at tt with ideal feeds and are not part of
CI. `tools/held_law.py run --laws flat,ptat,pivot --workers 2` makes both records, in about
20 minutes on two cores (786 s for the share runs, then three spread runs of about 210 s
each, two at a time).

| Record | Made by | Holds |
|---|---|---|
| `share_tt.txt` | `tools/held_law.py law`, bench held_share of `benches/held_share.toml` at 0, 27 and 70 C | The model bench's share terms at each temperature, the measured share, the Vgc that holds each code's 27 C share, and the share under each step law |
| `spread_tt.txt` | `tools/held_law.py spread`, bench spread of `benches/held_spread.toml` | The spread bench with three held strings, each with its figures and tap levels |

## Share runs

The share bench makes the model bench's cutoff runs and fit (`artle/blocks.py`,
`artle/fit.py`) on the extracted OTA core at tt and 1.8 V. It then sweeps Vgc at fine 31
from −100 to 220 mV in 2.5 mV steps about a 0.60 V common level. The measured share is G over
G at −100 mV, where the whole current is kept. That G is 1.014, 1.009 and 0.989 uS at 0, 27
and 70 C, so a law that holds the share holds G to within 2 %. The free fits trade gm0
against the squeeze terms from one temperature to the next (gm0 is 124 uS at 70 C against
52 uS at 27 C), so share_v0 from those fits does not track the share. The laws are judged on the
measured share instead.

| Law | Vgc at T from the 27 C Vgc | Worst share error, 64 codes, 0 and 70 C | spread_temp_pct |
|---|---|---|---|
| Flat | unchanged | +85.6 % (code 0, 70 C) | 63.5 |
| PTAT | times T / 300.15 K | +105.3 % (code 0, 0 C) | 102.3 |
| Blend | moves by 0.33 of the PTAT move | +16.3 % (code 25, 0 C) | not run |
| Pivot | moves by 0.58 of the PTAT move about 64 mV | +10.4 % (code 20, 0 C) | 7.2 |
| Centre at share_v0(T) / 2 | PTAT about the fitted zero point | +26.7 % (code 53, 70 C) | not run |

Every held string gives spread_vdd_pct 1.4. The blend's fraction and the pivot's fraction and
centre come from grid searches for the smallest worst error. The share bench's figures
predict the spread bench to within 4 points at every setting of the flat, PTAT and pivot
runs, so the two laws that were not run through the spread bench are read from
`share_tt.txt` alone.

## Limits

The runs cover tt alone, so the pivot's terms are not checked at the ss and ff corners. The
string's sink is an ideal current, vcasp is an ideal vdd / 6 source, and the pivot's Vgc
offset of −0.124 mV/K comes from two ideal sources that move vkeep and vdump by that much in
opposite senses. The top section stays the kit resistor of today's string. With a PTAT
current it moves the taps' common level from 0.60 V to 0.71 V at 0 C and 0.43 V at 70 C. The
common-level rows of `share_tt.txt` show that such a move changes G by at most 3.4 %.

## Rerunning

These records were made on the tree of commit 3e32df7, where the coarse string ran from vdd to
vss. Since then the string hangs from vdd and its DAC has other ports, so the benches of this
tree no longer take the netlists that `tools/held_law.py` writes, and the tool stops with a
message that says so. It reads the string generator of that commit from git for its netlist
builders, which its tests still cover. To rerun the diagnostics, check out a worktree at
3e32df7 and run `make held-law` there.
