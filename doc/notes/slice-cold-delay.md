# Slice: edge clock to vote at ss_cold

## What was seen

Once the hold runs were accepted at ss_cold (slice-cold-hold.md), the detector bench on the extracted slice (`signoff sim signoff/tatrec_pvt.toml detector --corner ss_cold --out build/det-cold/run2`) gave detector.clk_to_updn_ps of 844.5 ps, so detector_delay (at most 800 ps) was missed there. The estimate had been about 802 ps (692 ps on the schematic plus the 110 ps that extraction adds at ss).

The ordinary 20 mV cases are faster at ss_cold than at ss. The cases that missed are those that leave the edge sampler near zero at its sampling instant.

| 20 mV case, extracted, slice before the change | ss_cold (run2) | ss (build/det-cold/base_ss) |
|---|---|---|
| transitions 120 and 12 ps from the edge clock, 40 ps before it | 734 to 770 ps | 757 to 794 ps |
| zero plateau across the edge clock | 815, 820 ps | 788, 793 ps |
| transitions 40 ps after the edge clock | 812, 845 ps | 776, 787 ps |

## Cause

A scratch deck holds the plateau and the two cases 40 ps after the edge clock, taken from the bench deck of each corner with its extracted slice (build/det-cold/scratch/short). It gives the bench's figures to within 1 ps. Times below are from the edge clock for the case 40 ps after it, where the edge decision comes last.

| Step | ss_cold | ss |
|---|---|---|
| edge latch nodes 0.3 V apart | 496 ps | 486 ps |
| decided-side signal at half supply | 571 ps | 511 ps |
| edge port | 641 ps | 568 ps |
| EV | 710 ps | 637 ps |
| latch node | 780 ps | 722 ps |
| vote | 845 ps | 788 ps |

Half a nanosecond goes into leaving the balance point, at both corners. At ss_cold another 60 ps are lost in the edge sampler's first inverters (2u/1u), whose threshold there lies at the balance point (0.47 V), so the decided-side signal rises only once the falling latch node is well below it. Every later step carries the delay.

## What was tried

These changes were made in the extracted netlist of the scratch deck (device widths only, wiring as drawn). The figures are the plateau and the two cases 40 ps after the edge clock.

| Change to the edge sampler | ss_cold | ss |
|---|---|---|
| none | 815, 813, 845 ps | 793, 777, 788 ps |
| first inverter PMOS 2.5u | 798, 798, 821 ps | 789, 776, 786 ps |
| first inverter PMOS 3u | 790, 793, 809 ps | 789, 777, 800 ps |
| first inverter PMOS 4u | 788, 799, 800 ps | 791, 778, 919 ps |
| first inverter NMOS 0.5u | 786, 803, 854 ps, and a false UP pulse 59 ps after the edge clock | not run |
| first inverter NMOS 2u by 0.25 um, to follow the cross NMOS over temperature | 839, 903, 832 ps | not run |
| cross PMOS 1.5u | 784, 783, 798 ps | 789, 776, 770 ps |
| cross PMOS 2u | 772, 771, 775 ps | 787, 777, 765 ps |
| cross PMOS 2u and cross NMOS 6u | 761, 767, 743 ps | 789, 778, 770 ps |

A stronger first inverter moves its threshold above the balance point. That helps at ss_cold, but at ss both decided-side signals then rise while the sampler is still undecided, and EV waits for the losing port to recover (slice-plateau-dip.md). A weaker pull-down lets the decided-side signals fall so slowly in precharge that a false vote appears. The long NMOS loads the latch nodes. A wider cross pair shortens the time at the balance point, so the next three attempts were drawn. Each passed DRC and LVS.

- **Cross PMOS 2u.** signoff/tatrec_slice.toml passed (build/det-cold/slice1) and ss_cold gave 772.7 ps (run3). At ff_hot, however, the edge hold run gave 8 false votes, one UP and one DN in every held cycle (ff_hot2). The wider PMOS lifts the balance point from 0.47 to 0.50 V, which is where the first inverters switch at ff_hot. Their outputs then climb slowly through 0.5 to 0.7 V after the ports have already fallen, the series NMOS of EV's side stack can't hold EV low against its PMOS, and both vote stacks conduct. Side NMOS of 2u in EV still gave 2 false votes in a scratch hold run.
- **Both cross pairs doubled (PMOS 2u, NMOS 6u in two 3 um fingers).** The balance point stays where it was, and ff_hot gave 0 false votes (ff_hot3). ss_cold gave 769.0 ps (run4). At ss, however, the slice's own bench gave 14 glitches (build/det-cold/slice2), UP pulses of 50 to 120 ps that began some 270 ps after the data clock in 14 of the 32 cycles. The latch nodes now carry the doubled pair and are tied to the pair drains by a wider NMOS, so the 0.8u precharge devices took 500 ps to pull them up. EV stayed high until after the next data clock, the UP latch node was not reset in time, and the output gate opened onto it. On the slice before the change the same pulse already reached 0.25 V at ss (base_ss).
- **Cross pairs and precharge devices doubled (precharge 1.6u, pair-drain precharge 1u).** This is the slice as it now stands. signoff/tatrec_slice.toml passes (build/det-cold/slice3), the early pulse stays at 0.03 V at most at ss, and ff_hot gives 0 false votes (ff_hot4). ss_cold gives 826.8 ps (run5), in the case 40 ps after the edge clock, whose edge sample now lands next to the sampler's metastable point.

## Near the metastable point

The case 40 ps after the edge clock samples a 40 mV swing that crosses zero within the edge sampler's aperture, so a few picoseconds decide how close to zero its effective input is. Moving that transition in the scratch deck at ss_cold shows how narrow the slow region is.

| Transition moved by | -6 ps | -4 ps | -3 ps | -2 ps | 0 | 2 ps | 3 ps | 4 ps | 6 ps |
|---|---|---|---|---|---|---|---|---|---|
| slice before the change (run2 deck) | 770 | | 877 | | 813 | | 759 | | 754 |
| slice as it stands (run5 deck) | 761 | 762 | | 766 | 828 | 789 | | 757 | 753 |

With the doubled pairs the vote stays under 790 ps except within about 2 ps of the metastable point, against a window of at least 3 ps and a peak of at least 877 ps before. The bench's own case sits inside that window on the slice as drawn, and no sizing removes the window, because an edge sample close enough to zero always resolves late. The vote then starts after clk_d has fallen, while clk_d_n is still rising.

## Status

Open. detector_delay at ss_cold is 826.8 ps on the extracted slice (run5), against 844.5 ps before. The locked corners keep every row (build/det-cold/locked3, figures below). The best figure of any drawn attempt, 769.0 ps, came from a slice that glitched at ss.

| Figure, extracted slice | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| detector.glitches | 0 | 0 | 0 | 0 | 0 |
| detector.false_votes | 0 | 0 | 0 | 0 | 0 |
| detector.both_ui | 0 | 0 | 0 | 0 | 0 |
| detector.clk_to_updn_ps (row at most 800) | 606.8 | 795.1 | 491.5 | 826.8 | 573.2 |
| the same before the change | 688.2 | 794.1 | 492.4 | 844.5 | 580.0 |
| detector.updn_width_20mv_ps | 383.6 | 271.4 | 446.5 | 229.2 | 399.8 |
| the same before the change | 302.7 | 273.9 | 446.5 | 210.5 | 392.2 |
| detector.power_uw | 485.3 | 434.9 | 549.2 | 422.4 | 475.1 |
| the same before the change | 477.5 | 425.4 | 536.9 | 413.9 | 466.9 |

The tt, ss and ff columns are from `signoff sim signoff/tatrec.toml detector --corner tt,ss,ff --out build/det-cold/locked3`, and ss_cold and ff_hot from run5 and ff_hot4. The figures before the change are from build/det-cold/locked, run2 and ff_hot1, all with the new hold rule. The row detector_delay_margin (at most 700 ps at ss) stays missed, as before. The extracted wiring of the data sampler changed by less than 0.01 %, so its offset and t_cq were not rerun. Each edge sampler adds 2.6 um of PMOS gate to clk_e.
