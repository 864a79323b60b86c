# Implant edges

The fingers of a mixed Envat cell meet where one threshold implant ends and another begins, and the contacted
gap of 0.28 um between fingers of one flavour does not absorb that edge. Two nfets of different flavours in one
strip need 0.415 um, and an LVt gate needs 0.74 um to a pfet_01v8_hvt gate in x and in y. The KLayout sign-off
deck sky130A_mr.drc checks none of these gaps, so Magic's full rules are the only sign-off check of them, and
Magic measures from gate to gate where the drawn implants are rectangles. Two gaps that break the implant rules
therefore pass signoff. They are listed under Misses.

## Structures

Every gap is drawn as a small cell of real devices, at its least value and one 0.005 um step below it. A device
is a diffusion 0.50 um wide with its gate at the least length (0.35 um for pfet_01v8_lvt) and poly end caps of
0.13 um, and a licon with li1 on every source and drain at licon.11 from its gate. nsdm and psdm enclose the
diffusion by 0.125 um, the n-well encloses p-diffusion by 0.18 um and starts no higher than the template's line
at y = 1.305 um, and lvtn and hvtp are rectangles that enclose their gates by 0.18 um, as the generator draws
them. Pull-downs lie at y = 0.385 to 0.885 um, and band gates start at 1.485 um unless their gap in y is the one
under test. areaid.sc covers each structure as it covers every Envat cell. A contacted n-tap and p-tap sit
1.2 um from the devices, so the well and latch-up rules stay quiet. Rule values and GDS layers come from the
tech crate.

The side structure places sky130_fd_sc_hd__inv_1 from the kit's GDS against the structure's right side and
flattens it. Its hvtp covers its whole width, and its pfet gate lies 0.60 um inside its side. The kit cell's
prBoundary is removed and the two areaid.sc rectangles are joined, because Magic takes both layers for the
cell boundary and otherwise warns of a second one.

A step below moves one gate 0.005 um nearer the other. Between gates of one flavour that leaves the contact
0.05 um from one gate, and a second structure keeps both clearances and narrows the contact to 0.165 um
instead.

## Decks

| deck | how it runs |
|---|---|
| Magic, drc(full) | `drc style drc(full)` with Euclidean corners, as signoff and the kit's magicrc run it, markers by the rule named at the end of each message |
| sky130A_mr.drc | with feol, beol and offgrid set to 1, as signoff runs it (the deck alone switches every section off) |
| sky130A.lydrc, FEOL on | a copy made at run time in build/implant_edge with `FEOL = true`, BEOL and OFFGRID on as shipped |

A deck that does not finish, a report that cannot be read, or a KLayout report without the categories of the
sections that should have run fails the study.

## Findings

Every structure at its least value is clean in all three decks, and every step below but two is flagged by the
rule that should catch it.

| neighbours | gap (um) | point | Magic, drc(full) | sky130A_mr.drc | sky130A.lydrc, FEOL on | must flag |
|---|---|---|---|---|---|---|
| nfet_01v8, same flavour across a contact | 0.280 | least | clean | clean | clean | nothing |
| nfet_01v8, same flavour across a contact | 0.275 | step below, contact 0.050 um from one gate | clean | clean | clean | licon.11 |
| nfet_01v8, same flavour across a contact | 0.275 | step below, contact 0.165 um wide | licon.1 (1) | licon.3 (1) | licon.1 (2) | licon.1 or licon.3 |
| nfet_01v8_lvt, same flavour across a contact | 0.280 | least | clean | clean | clean | nothing |
| nfet_01v8_lvt, same flavour across a contact | 0.275 | step below, contact 0.050 um from one gate | licon.11 (2) | clean | clean | licon.11 |
| nfet_01v8_lvt, same flavour across a contact | 0.275 | step below, contact 0.165 um wide | licon.1 (1) | licon.3 (1) | licon.1 (2) | licon.1 or licon.3 |
| pfet_01v8_hvt, same flavour across a contact | 0.280 | least | clean | clean | clean | nothing |
| pfet_01v8_hvt, same flavour across a contact | 0.275 | step below, contact 0.050 um from one gate | clean | clean | clean | licon.11 |
| pfet_01v8_hvt, same flavour across a contact | 0.275 | step below, contact 0.165 um wide | licon.1 (1) | licon.3 (1) | licon.1 (2) | licon.1 or licon.3 |
| pfet_01v8_lvt (L 0.35), same flavour across a contact | 0.280 | least | clean | clean | clean | nothing |
| pfet_01v8_lvt (L 0.35), same flavour across a contact | 0.275 | step below, contact 0.050 um from one gate | licon.11 (2) | clean | clean | licon.11 |
| pfet_01v8_lvt (L 0.35), same flavour across a contact | 0.275 | step below, contact 0.165 um wide | licon.1 (1) | licon.3 (1) | licon.1 (2) | licon.1 or licon.3 |
| nfet_01v8_lvt and nfet_01v8 in one strip, in x | 0.415 | least | clean | clean | clean | nothing |
| nfet_01v8_lvt and nfet_01v8 in one strip, in x | 0.410 | step below | lvtn.3b (3) | clean | clean | lvtn.3b |
| pfet_01v8_lvt and pfet_01v8_hvt on one diffusion, in x | 0.740 | least | clean | clean | clean | nothing |
| pfet_01v8_lvt and pfet_01v8_hvt on one diffusion, in x | 0.735 | step below | lvtn.9 (3) | clean | lvtn.9 (1) | lvtn.9 |
| pfet_01v8_lvt and pfet_01v8_hvt on diffusions of their own, in x | 0.840 | least | clean | clean | clean | nothing |
| pfet_01v8_lvt and pfet_01v8_hvt on diffusions of their own, in x | 0.835 | step below | difftap.3 (3) | difftap.3 (1) | difftap.3 (1) | difftap.3 |
| pfet_01v8_lvt and pfet_01v8_hvt on diffusions of their own, in x | 0.740 | the implants' least | difftap.3 (4) | difftap.3 (1) | difftap.3 (1) | difftap.3 |
| nfet_01v8_lvt under pfet_01v8_hvt, in y (rep_svtup_x8) | 0.740 in y | least | clean | clean | clean | nothing |
| nfet_01v8_lvt under pfet_01v8_hvt, in y (rep_svtup_x8) | 0.735 in y | step below | lvtn.9 (1) | clean | lvtn.9 (1) | lvtn.9 |
| nfet_01v8_lvt and pfet_01v8_hvt 0.60 um apart in y, in x | 0.655 in x, 0.600 in y | least | clean | clean | clean | nothing |
| nfet_01v8_lvt and pfet_01v8_hvt 0.60 um apart in y, in x | 0.650 in x, 0.600 in y | step below | clean | clean | lvtn.9 (2) | lvtn.9 |
| nfet_01v8_lvt and pfet_01v8_hvt 0.60 um apart in y, in x | 0.435 in x, 0.600 in y | Magic's least | clean | clean | lvtn.9 (2) | nothing |
| nfet_01v8_lvt and pfet_01v8_hvt 0.60 um apart in y, in x | 0.430 in x, 0.600 in y | step below Magic's least | lvtn.9 (1) | clean | lvtn.9 (2) | lvtn.9 |
| nfet_01v8 under pfet_01v8_lvt, in y (rep_svtdn_x8) | 0.600 in y | the cell's gap | clean | clean | clean | nothing |
| nfet_01v8 under pfet_01v8_lvt, in y (rep_svtdn_x8) | 0.520 in y | least | clean | clean | clean | nothing |
| nfet_01v8 under pfet_01v8_lvt, in y (rep_svtdn_x8) | 0.515 in y | step below | difftap.9 (4) | clean | difftap.9 (1) | difftap.9 |
| nfet_01v8 beside pfet_01v8_lvt across the n-well edge, in x | 1.090 | least | clean | clean | clean | nothing |
| nfet_01v8 beside pfet_01v8_lvt across the n-well edge, in x | 1.085 | step below | difftap.9 (3) | clean | difftap.9 (1) | difftap.9 |
| nfet_01v8 and pfet_01v8_lvt 0.60 um apart in y, in x | 0.000 in x, 0.600 in y | corners level in x | clean | clean | clean | nothing |
| pfet_01v8_lvt band gate to the side, against sky130_fd_sc_hd__inv_1 | 0.560 | least | clean | clean | clean | nothing |
| pfet_01v8_lvt band gate to the side, against sky130_fd_sc_hd__inv_1 | 0.555 | step below | clean | clean | lvtn.9 (1) | lvtn.9 |

Magic's counts are marker boxes and KLayout's are report items, so counts cannot be compared between decks.

| neighbours | least by the rules (um) | rules | least passing Magic and sky130A_mr.drc (um) | signoff's findings one step below it |
|---|---|---|---|---|
| nfet_01v8, same flavour across a contact | 0.280 | licon.1, licon.11 | 0.270 | Magic, drc(full): licon.11 (2) |
| nfet_01v8_lvt, same flavour across a contact | 0.280 | licon.1, licon.11 | 0.280 | Magic, drc(full): licon.11 (2) |
| pfet_01v8_hvt, same flavour across a contact | 0.280 | licon.1, licon.11 | 0.270 | Magic, drc(full): licon.11 (2) |
| pfet_01v8_lvt (L 0.35), same flavour across a contact | 0.280 | licon.1, licon.11 | 0.280 | Magic, drc(full): licon.11 (2) |
| nfet_01v8_lvt and nfet_01v8 in one strip, in x | 0.415 | lvtn.3b (Magic) | 0.415 | Magic, drc(full): lvtn.3b (3) |
| pfet_01v8_lvt and pfet_01v8_hvt on one diffusion, in x | 0.740 | lvtn.4b, lvtn.9, hvtp.3 | 0.740 | Magic, drc(full): lvtn.9 (3) |
| pfet_01v8_lvt and pfet_01v8_hvt on diffusions of their own, in x | 0.840 | difftap.3 with licon.5c at the strip ends | 0.840 | Magic, drc(full): difftap.3 (3); sky130A_mr.drc: difftap.3 (1) |
| nfet_01v8_lvt under pfet_01v8_hvt, in y (rep_svtup_x8) | 0.740 | lvtn.4b, lvtn.9, hvtp.3 | 0.740 | Magic, drc(full): lvtn.9 (1) |
| nfet_01v8_lvt and pfet_01v8_hvt 0.60 um apart in y, in x | 0.655 | lvtn.4b, lvtn.9, hvtp.3 at the implants' corners | 0.435 | Magic, drc(full): lvtn.9 (1) |
| nfet_01v8 under pfet_01v8_lvt, in y (rep_svtdn_x8) | 0.520 | difftap.8, difftap.9 | 0.520 | Magic, drc(full): difftap.9 (4) |
| nfet_01v8 beside pfet_01v8_lvt across the n-well edge, in x | 1.090 | difftap.8, difftap.9 | 1.090 | Magic, drc(full): difftap.9 (3) |
| nfet_01v8 and pfet_01v8_lvt 0.60 um apart in y, in x | - | none | - | no rule binds |
| pfet_01v8_lvt band gate to the side, against sky130_fd_sc_hd__inv_1 | 0.560 | lvtn.4b, lvtn.9 | 0.215 | Magic, drc(full): difftap.3 (6); sky130A_mr.drc: difftap.3 (1) |

Signoff's least gap falls below the rules' in four kinds.

- nfet_01v8 and pfet_01v8_hvt gates of one flavour may be 0.27 um apart across a contact inside areaid.sc, where
  licon.11a allows 0.05 um and Magic's standard-cell FETs follow it. LVt gates stay at 0.28 um because Magic's
  nfetlvt and pfetlvt have no standard-cell form.
- The diagonal passes signoff at 0.435 um in x, because Magic's lvtn.9 is 0.74 um from gate to gate. The
  implant rectangles' corners need 0.655 um, and only sky130A.lydrc sees them.
- Beside sky130_fd_sc_hd__inv_1, signoff passes an LVt band gate down to 0.215 um from the side, where the
  diffusions meet difftap.3. Magic's lvtn.9 reaches only the kit's gate 0.60 um inside its side, and nothing of
  signoff checks the lvtn against the kit's hvtp at the side.

On its own diffusion, each flavour's band strip ends licon.5c past its last contact, as the generator ends a
strip, and the two strips need 0.84 um between their gates for difftap.3. At the implants' 0.74 um they are
0.17 um apart. Between nfet_01v8 and pfet_01v8_lvt no implant rule binds, because the n-well edge between them
needs 0.52 um in y and 1.09 um in x, more than lvtn.3a's 0.36 um. The 0.60 um of rep_svtdn_x8 is clean.

sky130A_mr.drc found no implant edge at all. Its only findings were difftap.3 and the narrowed contact, which it
names licon.3.

Magic's corners are Euclidean only because the kit's magicrc switches them on. In a run by hand with
`drc euclidean off`, Magic flagged lvtn.9 in the diagonal at 0.655 um as well as at 0.435 um.

## Misses

Two steps below were flagged by no deck. Both are legal under the rule that applies inside areaid.sc.

| structure | gap (um) | why no deck flags it |
|---|---|---|
| nfet_01v8, contact 0.05 um from one gate | 0.275 | licon.11a allows 0.05 um inside areaid.sc, and so does Magic's scnfet rule |
| pfet_01v8_hvt, contact 0.05 um from one gate | 0.275 | licon.11a allows 0.05 um inside areaid.sc, and so does Magic's scpfethvt rule |

Two more steps below were flagged by sky130A.lydrc alone, and so pass both decks of signoff. They are the
diagonal at 0.650 um in x and the LVt band gate 0.555 um from the side, each lvtn.9 between the implant
rectangles. Inside a cell the generator's own check keeps every hvtp lvtn.9 from every lvtn, and at the side
lvtn stays 0.38 um inside the cell, so the generator, not signoff, must hold these two gaps.

## Growth of the cells

The widths follow the rule of the template report (*Double-height template*, section Width of each cell). A cell
is 0.46 um, plus its band gates at their pitch, plus 0.46 um, rounded up to whole sites of 0.46 um by 5.44 um,
with one site more where two flavours meet in the band. The pull-up widths are those of the first sizing
(*Pull-up sizing*, Wn 0.50 um), 36.1 um for rep_svtup_x8, and 1.44 um for each LVt finger and 2.37 um for each
HVt finger of rep_mix30_x8.

| cell | band gates | sites | um2 | with no edge | sites | um2 | growth (sites) | growth (um2) |
|---|---|---|---|---|---|---|---|---|
| rep_svtup_x8 | 17 of at most 2.19 um at 0.46 | 19 | 47.55 | 15 of at most 2.47 um at 0.46 | 17 | 42.54 | 2 | 5.00 |
| rep_mix30_x8, one diffusion where the flavours meet | 2 LVt at 0.69 and 7 HVt at 0.46, one site between | 13 | 32.53 | the same, no site between | 12 | 30.03 | 1 | 2.50 |
| rep_mix30_x8, a diffusion for each flavour | 2 LVt at 0.69 and 7 HVt at 0.46, 0.69 um between | 14 | 35.03 | the same, no site between | 12 | 30.03 | 2 | 5.00 |

rep_svtup_x8 grows because its band gates start 0.74 um above its pull-downs and are at most 2.19 um wide
instead of 2.47 um. In
rep_mix30_x8 the flavours meet in x only, so only the gap in the band costs area. One site between the last
LVt contact and the first HVt contact puts the gates 0.785 um apart with the generator's contacts, which clears
0.74 um, but only if both contacts lie on one diffusion, which needs the same net (VPWR) at both. With a
diffusion for each flavour, difftap.3 needs 0.56 um between the two contacts, which is 0.69 um on the contacts'
0.23 um grid, and the cell is 14 sites.

## Run

The figures are from `make studies` at commit fa26031 on 8 cores, with Magic 8.3.629 and KLayout 0.30.8. It
drew 33 structures, ran them through the three decks and ran 15 probes of the search in the two decks of
signoff, in 249 s. The structures, deck reports and logs are in build/implant_edge.
