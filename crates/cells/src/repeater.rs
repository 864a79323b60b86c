use std::collections::BTreeMap;
use std::fmt;

use layout::symbolic::{self, DiffContact, Gate, PolyBar, PolyContact, Strip, Symbolic};
use layout::{Direction, Layout, MacroClass};
use tech::{rule, Device, Layer, Nm, Point, Rect, GRID, MFG_GRID};

use crate::frame;
use crate::library::{least_width, Cause, Finger, Half};
use crate::template::*;
use crate::wire::{self, RouteNet, RouteStats};

/// One flavour's pull-up, pooled into equal gates of the band.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Band {
    pub flavour: String,
    pub pulldown: Device,
    pub pullup: Device,
    pub total: Nm,
    pub gates: usize,
    pub width: Nm,
}

/// A cell's width in sites with its pull-ups in the band, and as two half-row strips would draw it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Widths {
    pub band: i64,
    pub strips: i64,
}

/// Gates of one device side by side in a row, all `width` wide.
#[derive(Clone, Debug, PartialEq, Eq)]
struct Run {
    device: Device,
    width: Nm,
    gates: usize,
}

/// The net of a diffusion contact: the row's supply, or Y.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Side {
    Supply,
    Y,
}

impl Side {
    fn other(self) -> Side {
        match self {
            Side::Supply => Side::Y,
            Side::Y => Side::Supply,
        }
    }
}

/// A run placed along its row: the contacts at both ends of every gate with the net and licon
/// columns of each, and the gate centres.
#[derive(Clone, Debug)]
struct Placed {
    device: Device,
    width: Nm,
    contacts: Vec<Nm>,
    sides: Vec<Side>,
    across: Vec<i64>,
    gates: Vec<Nm>,
}

fn misfit(what: String) -> String {
    format!("finger plan does not fit the template: {what}")
}

fn up_to(value: Nm, step: Nm) -> Nm {
    Nm(value.0.div_euclid(step.0) * step.0 + if value.0.rem_euclid(step.0) == 0 { 0 } else { step.0 })
}

/// Consecutive fingers of one flavour in a half row make one run of pull-down gates.
fn pulldown_runs(fingers: &[Finger], half: Half) -> Result<Vec<Run>, String> {
    let mut runs: Vec<Run> = Vec::new();
    let mut last_flavour: Option<&str> = None;
    for finger in fingers.iter().filter(|f| f.half == half) {
        for &width in &finger.pulldown_widths {
            let room = PULLDOWN_TOP - pulldown_floor(finger.pulldown);
            if width > room {
                return Err(misfit(format!(
                    "a {} pull-down gate of {} um exceeds its {} um strip; split the finger's pull-down into more gates",
                    finger.pulldown, width, room
                )));
            }
        }
        let width = finger.pulldown_widths[0];
        if finger.pulldown_widths.iter().any(|&w| w != width) {
            return Err("pull-down gates of one finger differ in width, which one strip cannot draw".into());
        }
        match runs.last_mut() {
            Some(run) if last_flavour == Some(finger.flavour.as_str()) && run.device == finger.pulldown => {
                if run.width != width {
                    return Err("pull-down gates of one half row and flavour differ in width, which one strip cannot draw".into());
                }
                run.gates += finger.pulldown_widths.len();
            }
            _ => runs.push(Run {
                device: finger.pulldown,
                width,
                gates: finger.pulldown_widths.len(),
            }),
        }
        last_flavour = Some(&finger.flavour);
    }
    Ok(runs)
}

/// Pools each flavour's pull-up into the fewest equal band gates that hold it, or into the gates
/// that `given` states, which must be those. Flavours keep the order of their first finger.
pub fn band(fingers: &[Finger], given: &BTreeMap<String, usize>) -> Result<Vec<Band>, String> {
    let mut bands: Vec<Band> = Vec::new();
    for finger in fingers {
        match bands.iter_mut().find(|b| b.flavour == finger.flavour) {
            Some(band) => {
                band.total = band
                    .total
                    .checked_add(finger.pullup_width)
                    .ok_or_else(|| format!("band: the {} pull-up overflows", finger.flavour))?
            }
            None => bands.push(Band {
                flavour: finger.flavour.clone(),
                pulldown: finger.pulldown,
                pullup: finger.pullup,
                total: finger.pullup_width,
                gates: 0,
                width: Nm::ZERO,
            }),
        }
    }
    for band in &mut bands {
        let room = band_room(band.pulldown, band.pullup);
        let fewest = ((band.total.0 + room.0 - 1) / room.0) as usize;
        band.gates = given.get(&band.flavour).copied().unwrap_or(fewest);
        let share = band.total.0 as f64 / band.gates as f64 / MFG_GRID.0 as f64;
        band.width = MFG_GRID * share.round() as i64;
        if band.width > room {
            return Err(misfit(format!(
                "a {} band gate of {} um exceeds the band's {} um",
                band.pullup, band.width, room
            )));
        }
        least_width(band.pullup, band.width, &format!("a {} band gate", band.flavour))?;
        if band.gates != fewest {
            return Err(format!(
                "band: the {} pull-up of {} um takes {fewest} band gates, not {}",
                band.flavour, band.total, band.gates
            ));
        }
    }
    Ok(bands)
}

/// The least gap, gate edge to gate edge, between neighbouring gates of two devices in one row.
fn threshold_gap(a: Device, b: Device) -> Nm {
    if a.is_low_vt() == b.is_low_vt() {
        Nm::ZERO
    } else if a == Device::Pfet01v8Hvt || b == Device::Pfet01v8Hvt {
        rule::LVT_GATE_TO_HVT_GATE
    } else {
        rule::LVT_GATE_TO_GATE_IN_STRIP
    }
}

/// The least gap in x between a low-Vt gate and a pfet_01v8_hvt gate whose edges are `dy` apart in
/// y, for implants drawn as rectangles around their gates: the rectangles' corners keep lvtn.9.
fn diagonal_gap(dy: Nm) -> Option<Nm> {
    let enclose = rule::LVTN_4B + rule::HVTP_3;
    if dy >= enclose + rule::LVTN_9 {
        return None;
    }
    if dy <= enclose {
        return Some(enclose + rule::LVTN_9);
    }
    let rise = (dy - enclose).0 as f64;
    let run = ((rule::LVTN_9.0 as f64).powi(2) - rise * rise).sqrt();
    Some(enclose + up_to(Nm(run.ceil() as i64), MFG_GRID))
}

/// Licon columns side by side in a contact between two gates: `supply` in a source contact and
/// `y` in a drain contact.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Across {
    pub supply: i64,
    pub y: i64,
}

impl fmt::Display for Across {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} and {}", self.supply, self.y)
    }
}

pub const COMPACT: Across = Across { supply: 1, y: 1 };

/// Places runs left to right in one diffusion. Runs of one width share the contact where they
/// meet. Runs of two widths each end in a contact of their own, on the same net a site apart. The
/// first gate of a run keeps `gaps[i]` from the run before it, or else the least gap of their
/// thresholds. Contacts alternate between the supply and Y from a supply contact at the left end.
/// A contact between two gates holds the columns that `across` gives its net, one at an end.
fn place_row(runs: &[Run], gaps: &[Option<Nm>], across: Across) -> Vec<Placed> {
    let clear = |columns: i64| symbolic::half_span(columns) + rule::LICON_11;
    let mut placed: Vec<Placed> = Vec::new();
    let mut contact = FIRST_CONTACT_X;
    let mut columns = 1;
    let mut side = Side::Supply;
    for (i, run) in runs.iter().enumerate() {
        let pitch = run.device.contacted_pitch();
        let half = run.device.min_length() / 2;
        let mut first_gate = None;
        if let Some(before) = placed.last() {
            let edge = *before.gates.last().unwrap() + before.device.min_length() / 2;
            let gap = gaps[i].unwrap_or_else(|| threshold_gap(before.device, run.device));
            let least = up_to(edge + gap + half, MFG_GRID);
            if before.width != run.width {
                let nearest = least - half - clear(1);
                let below = Nm(nearest.0.div_euclid(GRID.step_x.0) * GRID.step_x.0);
                contact = below.max(up_to(contact + SITE_WIDTH, GRID.step_x));
                columns = 1;
            }
            first_gate = Some(least);
        }
        let mut part = Placed {
            device: run.device,
            width: run.width,
            contacts: vec![contact],
            sides: vec![side],
            across: vec![columns],
            gates: Vec::new(),
        };
        for k in 0..run.gates {
            let shared = k + 1 < run.gates || runs.get(i + 1).is_some_and(|next| next.width == run.width);
            side = side.other();
            let right = match (shared, side) {
                (false, _) => 1,
                (true, Side::Supply) => across.supply,
                (true, Side::Y) => across.y,
            };
            let least = (contact + clear(columns) + half).max(if k == 0 { first_gate.unwrap_or(Nm::ZERO) } else { Nm::ZERO });
            let next = up_to((contact + pitch).max(least + half + clear(right)), GRID.step_x);
            let most = next - clear(right) - half;
            let gate = if k == 0 && gaps[i].is_some() {
                least
            } else {
                least.max(Nm((contact.0 + next.0) / 2).min(most))
            };
            part.gates.push(gate);
            part.contacts.push(next);
            part.sides.push(side);
            part.across.push(right);
            contact = next;
            columns = right;
        }
        placed.push(part);
    }
    placed
}

/// Symbolic strips of a placed row, with `supply` on the contacts placed as the supply's.
fn row_strips(row: &[Placed], y0: impl Fn(&Placed) -> Nm, supply: &str, poly: impl Fn(Nm, Nm) -> (Nm, Nm)) -> Vec<Strip> {
    let mut strips = Vec::new();
    for part in row {
        let contacts = part
            .contacts
            .iter()
            .zip(&part.sides)
            .zip(&part.across)
            .map(|((&x, side), &across)| DiffContact {
                x,
                net: match side {
                    Side::Supply => supply,
                    Side::Y => "Y",
                }
                .to_string(),
                across,
            })
            .collect();
        let gates = part
            .gates
            .iter()
            .map(|&x| Gate {
                x,
                length: part.device.min_length(),
                net: "A".to_string(),
            })
            .collect();
        let bottom = y0(part);
        strips.push(Strip {
            device: part.device,
            y0: bottom,
            y1: bottom + part.width,
            contacts,
            gates,
            poly: poly(bottom, bottom + part.width),
        });
    }
    strips
}

/// Every gate of a row as a rectangle with its device.
fn gate_rects(strips: &[Strip]) -> Vec<(Device, Rect)> {
    strips
        .iter()
        .flat_map(|s| {
            s.gates
                .iter()
                .map(move |g| (s.device, Rect::new(g.x - g.length / 2, s.y0, g.x + g.length / 2, s.y1)))
        })
        .collect()
}

/// The least left edge of the first gate of a pfet_01v8_hvt band run from `y0` to `y1`, for the
/// implants to clear every low-Vt pull-down gate diagonally.
fn clear_of_pulldowns(pulldowns: &[(Device, Rect)], y0: Nm, y1: Nm) -> Option<Nm> {
    pulldowns
        .iter()
        .filter(|(device, _)| device.is_low_vt())
        .filter_map(|(_, gate)| {
            let dy = (y0 - gate.y1).max(gate.y0 - y1).max(Nm::ZERO);
            diagonal_gap(dy).map(|dx| gate.x1 + dx)
        })
        .max()
}

/// The implants of a low-Vt gate and a pfet_01v8_hvt gate, each enclosing its gate by lvtn.4b or
/// hvtp.3, keep lvtn.9 apart.
fn check_implant_gaps(gates: &[(Device, Rect)]) -> Result<(), String> {
    for &(low, a) in gates.iter().filter(|(d, _)| d.is_low_vt()) {
        for &(high, b) in gates.iter().filter(|(d, _)| *d == Device::Pfet01v8Hvt) {
            let (gx, gy) = a.inflate(rule::LVTN_4B).gaps(&b.inflate(rule::HVTP_3));
            let space = rule::LVTN_9.0 as i128;
            if (gx.0 as i128).pow(2) + (gy.0 as i128).pow(2) < space * space {
                let (dx, dy) = a.gaps(&b);
                return Err(misfit(format!(
                    "the {low} gate at {a} and the {high} gate at {b} lie {dx} um apart in x and {dy} um in y, where their implants need lvtn.9 ({} um) between them",
                    rule::LVTN_9
                )));
            }
        }
    }
    Ok(())
}

/// The pull-down rows, the band and the cell's width, as the template places them.
struct Plan {
    pulldowns: Vec<Strip>,
    band: Vec<Strip>,
    bands: Vec<Band>,
    width: Nm,
    across: Across,
}

/// Pull-down contact plans in order of preference: three licon columns in a source between two
/// gates and one in a drain, or else two and one. A source's resistance lowers the drive of both
/// gates beside it, and a drain's diffusion loads Y.
pub const PULLDOWN_ACROSS: [Across; 2] = [Across { supply: 3, y: 1 }, Across { supply: 2, y: 1 }];

/// A wide contact plan that needs more sites than the compact one, so the cell is drawn compact.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Wider {
    pub across: Across,
    pub sites: i64,
    pub compact: i64,
}

/// The compact plan, and each plan of `PULLDOWN_ACROSS` in its order, or the sites it would take
/// where it is wider than the compact one. Only a compact plan past the widest cell fails the cell,
/// because a wider plan is passed over like any other.
fn plans(fingers: &[Finger], given: &BTreeMap<String, usize>, band_gap: Option<Nm>) -> Result<(Plan, Vec<Result<Plan, Wider>>), String> {
    let compact = plan_with(fingers, given, band_gap, COMPACT)?;
    let sites = compact.width.0 / SITE_WIDTH.0;
    if sites > MOST_SITES {
        return Err(misfit(format!("the cell takes {sites} sites, more than the {MOST_SITES} a tapless cell may")));
    }
    let mut spread = Vec::new();
    for across in PULLDOWN_ACROSS {
        let plan = plan_with(fingers, given, band_gap, across)?;
        spread.push(if plan.width <= compact.width {
            Ok(plan)
        } else {
            Err(Wider {
                across,
                sites: plan.width.0 / SITE_WIDTH.0,
                compact: compact.width.0 / SITE_WIDTH.0,
            })
        });
    }
    Ok((compact, spread))
}

fn plan_with(fingers: &[Finger], given: &BTreeMap<String, usize>, band_gap: Option<Nm>, across: Across) -> Result<Plan, String> {
    // low-Vt fingers first
    for half in [Half::Lower, Half::Upper] {
        let mut other = false;
        for (index, finger) in fingers.iter().enumerate().filter(|(_, f)| f.half == half) {
            if finger.pulldown.is_low_vt() && other {
                return Err(format!(
                    "finger {index}: a low-Vt finger follows a finger of another threshold in its half row; list the low-Vt fingers of each half row first"
                ));
            }
            other |= !finger.pulldown.is_low_vt();
        }
    }
    let mut bands = band(fingers, given)?;
    bands.sort_by_key(|b| !b.pullup.is_low_vt());

    // pull-down strips by their outer rails
    let mut pulldowns = Vec::new();
    for half in [Half::Lower, Half::Upper] {
        let runs = pulldown_runs(fingers, half)?;
        if runs.is_empty() {
            continue;
        }
        let placed = place_row(&runs, &vec![None; runs.len()], across);
        let strips = row_strips(&placed, |p| PULLDOWN_TOP - p.width, "VGND", |y0, y1| symbolic::to_bar(y0, y1, POLY_BAR_BOTTOM));
        match half {
            Half::Lower => pulldowns.extend(strips),
            Half::Upper => pulldowns.extend(strips.into_iter().map(mirror_strip)),
        }
    }

    // band centred on VPWR
    let centre = |p: &Placed| MIDDLE - Nm(p.width.0 / 2 - (p.width.0 / 2).rem_euclid(MFG_GRID.0));
    let pulldown_gates = gate_rects(&pulldowns);
    let runs: Vec<Run> = bands
        .iter()
        .map(|b| Run {
            device: b.pullup,
            width: b.width,
            gates: b.gates,
        })
        .collect();
    let mut gaps = vec![None; runs.len()];
    for i in 1..runs.len() {
        gaps[i] = band_gap;
    }
    let mut placed = place_row(&runs, &gaps, COMPACT);
    if band_gap.is_none() {
        // pfet_01v8_hvt runs clear of low-Vt pull-downs
        for i in 1..runs.len() {
            if runs[i].device != Device::Pfet01v8Hvt {
                continue;
            }
            let y0 = centre(&placed[i]);
            if let Some(least) = clear_of_pulldowns(&pulldown_gates, y0, y0 + placed[i].width) {
                let before = &placed[i - 1];
                let edge = *before.gates.last().unwrap() + before.device.min_length() / 2;
                if least > placed[i].gates[0] - runs[i].device.min_length() / 2 {
                    gaps[i] = Some((least - edge).max(threshold_gap(before.device, runs[i].device)));
                    placed = place_row(&runs, &gaps, COMPACT);
                }
            }
        }
    }
    let band = row_strips(&placed, centre, "VPWR", |_, _| (POLY_BAR_TOP, upper(POLY_BAR_TOP)));

    let mut extent = Nm::ZERO;
    for s in pulldowns.iter().chain(&band) {
        extent = extent.max(s.contacts.last().unwrap().x + symbolic::DIFF_END + SIDE_MARGIN);
    }
    let mut gates = gate_rects(&pulldowns);
    gates.extend(gate_rects(&band));
    for (device, gate) in &gates {
        if device.is_low_vt() {
            extent = extent.max(gate.x1 + LVT_GATE_TO_SIDE);
        }
    }
    let width = SITE_WIDTH * ((extent.0 + SITE_WIDTH.0 - 1) / SITE_WIDTH.0);
    low_vt_clear_of_sides(&gates, width)?;
    Ok(Plan { pulldowns, band, bands, width, across })
}

/// Every low-Vt gate keeps its lvtn, which encloses it by lvtn.4b, inside the cell sides by the
/// lvtn inset, so that it clears lvtn.9 to a neighbour's pfet_01v8_hvt.
fn low_vt_clear_of_sides(gates: &[(Device, Rect)], width: Nm) -> Result<(), String> {
    for (device, gate) in gates.iter().filter(|(d, _)| d.is_low_vt()) {
        let (left, right) = (gate.x0, width - gate.x1);
        if left.min(right) < LVT_GATE_TO_SIDE {
            let side = if left < right { "left" } else { "right" };
            return Err(misfit(format!(
                "the {device} gate at {gate} lies {} um from the {side} side, under the {LVT_GATE_TO_SIDE} um of the lvtn inset and lvtn.4b",
                left.min(right)
            )));
        }
    }
    Ok(())
}

/// A cell's width in the band as drawn, and in two half-row strips over the same pull-downs: 0.46 um,
/// each strip's gates at their pitches, a site where two flavours' pull-ups meet, and 0.46 um.
pub fn widths(fingers: &[Finger], given: &BTreeMap<String, usize>, band_gap: Option<Nm>) -> Result<Widths, String> {
    let (compact, _) = plans(fingers, given, band_gap)?;
    let pulldown_extent = compact
        .pulldowns
        .iter()
        .map(|s| s.contacts.last().unwrap().x + symbolic::DIFF_END + SIDE_MARGIN)
        .max()
        .unwrap_or(Nm::ZERO);
    let mut strip_sites = (pulldown_extent.0 + SITE_WIDTH.0 - 1) / SITE_WIDTH.0;

    let mixed = fingers.iter().any(|f| f.flavour != fingers[0].flavour);
    for half in [Half::Lower, Half::Upper] {
        let mut pullups: Vec<(Device, usize)> = Vec::new();
        for finger in fingers.iter().filter(|f| f.half == half) {
            let room = strip_room(finger.pulldown, finger.pullup, mixed);
            let gates = ((finger.pullup_width.0 + room.0 - 1) / room.0) as usize;
            match pullups.last_mut() {
                Some(last) if last.0 == finger.pullup => last.1 += gates,
                _ => pullups.push((finger.pullup, gates)),
            }
        }
        let pullup_gates: Vec<(Nm, usize)> = pullups.iter().map(|p| (p.0.contacted_pitch(), p.1)).collect();
        let boundaries = SITE_WIDTH * pullups.len().saturating_sub(1) as i64;
        strip_sites = strip_sites.max(sites_for(&pullup_gates, boundaries));
    }
    Ok(Widths {
        band: compact.width.0 / SITE_WIDTH.0,
        strips: strip_sites,
    })
}

pub(crate) fn mirror_strip(mut strip: Strip) -> Strip {
    let (y0, y1) = (upper(strip.y1), upper(strip.y0));
    strip.y0 = y0;
    strip.y1 = y1;
    strip.poly = (upper(strip.poly.1), upper(strip.poly.0));
    strip
}

fn extent_x(gates: &[(Device, Rect)]) -> (Nm, Nm) {
    let x0 = gates.iter().map(|(_, g)| g.x0).min().unwrap();
    let x1 = gates.iter().map(|(_, g)| g.x1).max().unwrap();
    (x0, x1)
}

/// The pull-down contacts a cell is drawn with, and the wider plans passed over for them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Contacts {
    pub across: Across,
    pub wider: Vec<Wider>,
}

impl fmt::Display for Contacts {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "pull-down sources and drains of {} licon columns", self.across)?;
        for (k, wider) in self.wider.iter().enumerate() {
            let lead = if k == 0 { " (" } else { ", " };
            write!(f, "{lead}{} take {} sites", wider.across, wider.sites)?;
        }
        if !self.wider.is_empty() {
            f.write_str(")")?;
        }
        Ok(())
    }
}

/// A flavour's pooled pull-up whose share of each band gate was taken to the grid, so that the
/// gates draw more or less than the plan's width.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rounding {
    pub flavour: String,
    pub planned: Nm,
    pub gates: usize,
    pub width: Nm,
}

impl fmt::Display for Rounding {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "the {} pull-up of {} um is drawn as {} gates of {} um, {} um",
            self.flavour,
            self.planned,
            self.gates,
            self.width,
            self.width * self.gates as i64
        )
    }
}

pub struct Built {
    pub layout: Layout,
    pub route: RouteStats,
    pub contacts: Contacts,
    pub rounded: Vec<Rounding>,
}

/// Draws the cell with the first plan of `PULLDOWN_ACROSS` that fits the compact plan's width,
/// or compact where none does. A plan that fits and fails to draw fails the cell.
pub fn build(name: &str, fingers: &[Finger], given: &BTreeMap<String, usize>, band_gap: Option<Nm>) -> Result<Built, Cause> {
    let (compact, spread) = plans(fingers, given, band_gap)?;
    let mut wider = Vec::new();
    for plan in spread {
        match plan {
            Ok(plan) => return draw(name, plan, wider),
            Err(too_wide) => wider.push(too_wide),
        }
    }
    draw(name, compact, wider)
}

fn draw(name: &str, plan: Plan, wider: Vec<Wider>) -> Result<Built, Cause> {
    let Plan { pulldowns, band, bands, width, across } = plan;
    let rounded = bands
        .iter()
        .filter(|b| b.width * b.gates as i64 != b.total)
        .map(|b| Rounding {
            flavour: b.flavour.clone(),
            planned: b.total,
            gates: b.gates,
            width: b.width,
        })
        .collect();
    let mut gates = gate_rects(&pulldowns);
    gates.extend(gate_rects(&band));
    check_implant_gaps(&gates)?;

    // poly bars at both ends of the band
    let band_gates = gate_rects(&band);
    let half_gates = |lower: bool| {
        let mut all: Vec<(Device, Rect)> = gate_rects(&pulldowns)
            .into_iter()
            .filter(|(_, r)| (r.y1 <= MIDDLE) == lower)
            .collect();
        all.extend(band_gates.iter().copied());
        extent_x(&all)
    };
    let (lx0, lx1) = half_gates(true);
    let (ux0, ux1) = half_gates(false);
    let bars = [
        Rect::new(lx0, POLY_BAR_BOTTOM, lx1, POLY_BAR_TOP),
        Rect::new(ux0, upper(POLY_BAR_TOP), ux1, upper(POLY_BAR_BOTTOM)),
    ];

    // poly contacts over band source columns, or one mid-bar
    let margin = rule::LICON_1 / 2 + rule::LICON_8;
    let pad = rule::LICON_1 + rule::LI_5 * 2 + rule::LI_3;
    let mut symbolic = Symbolic::default();
    for (bar, y) in bars.iter().zip([POLY_CONTACT_Y, upper(POLY_CONTACT_Y)]) {
        let mut bar = *bar;
        let mut xs: Vec<Nm> = Vec::new();
        for contact in band.iter().flat_map(|s| s.contacts.iter()) {
            let inside = contact.x - margin >= bar.x0 && contact.x + margin <= bar.x1;
            let apart = xs.last().is_none_or(|&last| contact.x - last >= pad);
            if contact.net == "VPWR" && inside && apart {
                xs.push(contact.x);
            }
        }
        if xs.is_empty() {
            let centre = bar.centre().x;
            let x = centre - Nm(centre.0.rem_euclid(GRID.step_x.0));
            bar = Rect::new(bar.x0.min(x - margin), bar.y0, bar.x1.max(x + margin), bar.y1);
            xs.push(x);
        }
        for x in xs {
            symbolic.poly_contacts.push(PolyContact {
                at: Point::new(x, y),
                net: "A".into(),
            });
        }
        symbolic.bars.push(PolyBar { rect: bar, net: "A".into() });
    }

    // diffusion between runs of one strip
    let mut bridges = Vec::new();
    for row in [&pulldowns, &band] {
        for pair in row.windows(2) {
            let (left, right) = (&pair[0], &pair[1]);
            let x0 = left.contacts.last().unwrap().x;
            let x1 = right.contacts[0].x;
            if x1 > x0 && (left.y1 <= MIDDLE) == (right.y1 <= MIDDLE) {
                bridges.push(Rect::new(x0, left.y0.max(right.y0), x1, left.y1.min(right.y1)));
            }
        }
    }

    let mut layout = Layout::new(name, width, HEIGHT, SITE, MacroClass::Core);
    frame::boundary(&mut layout);
    frame::rails(&mut layout, false);
    frame::nwell(&mut layout);
    frame::select_bands(&mut layout);

    // implants. hvtp hugs the pfet_01v8_hvt gates in a cell with low-Vt devices, because the kit's
    // hvtp band would come within lvtn.9 of their lvtn.
    let only_low_vt = gates.iter().all(|(d, _)| d.is_low_vt());
    let mut lvtn = Vec::new();
    let mut hvtp = Vec::new();
    for strip in pulldowns.iter().chain(&band) {
        let run = gate_rects(std::slice::from_ref(strip));
        let (g0, g1) = extent_x(&run);
        if strip.device.is_low_vt() {
            let (x0, x1) = if only_low_vt {
                (LVTN_SIDE_INSET, width - LVTN_SIDE_INSET)
            } else {
                (g0 - rule::LVTN_4B, g1 + rule::LVTN_4B)
            };
            let (y0, y1) = if strip.device.is_pmos() {
                (strip.y0 - rule::LVTN_4B, strip.y1 + rule::LVTN_4B)
            } else if strip.y1 <= MIDDLE {
                (LVTN_EDGE_INSET, strip.y1 + rule::LVTN_4B)
            } else {
                (strip.y0 - rule::LVTN_4B, HEIGHT - LVTN_EDGE_INSET)
            };
            lvtn.push(Rect::new(x0, y0, x1, y1));
        }
        if strip.device == Device::Pfet01v8Hvt {
            hvtp.push(Rect::new(g0, strip.y0, g1, strip.y1).inflate(rule::HVTP_3));
        }
    }
    let lvtn = symbolic::join_close(lvtn, rule::LVTN_2);
    let hvtp = if lvtn.is_empty() && !hvtp.is_empty() {
        vec![Rect::new(Nm::ZERO, HVTP_BOTTOM, width, upper(HVTP_BOTTOM))]
    } else {
        symbolic::merge_close(hvtp, rule::HVTP_2)
    };
    for h in &hvtp {
        if let Some(l) = lvtn.iter().find(|l| l.distance(h) < rule::LVTN_9) {
            return Err(format!("hvtp {h} comes within lvtn.9 ({} um) of lvtn {l}", rule::LVTN_9).into());
        }
    }
    for (device, gate) in gates.iter().filter(|(d, _)| !d.is_low_vt()) {
        if let Some(l) = lvtn.iter().find(|l| l.distance(gate) < rule::LVTN_3A) {
            return Err(format!("lvtn {l} comes within lvtn.3a ({} um) of the {device} gate at {gate}", rule::LVTN_3A).into());
        }
    }
    for rect in lvtn {
        layout.add(Layer::Lvtn, rect, None);
    }
    for rect in hvtp {
        layout.add(Layer::Hvtp, rect, None);
    }

    symbolic.strips.extend(pulldowns);
    symbolic.strips.extend(band);
    symbolic::render(&symbolic, &mut layout).map_err(|e| e.what)?;
    for bridge in bridges {
        layout.add(Layer::Diff, bridge, None);
    }

    // A in each half row; the band's poly joins the two bars
    let lower = Rect::new(Nm::ZERO, -HEIGHT, width, MIDDLE);
    let upper_half = Rect::new(Nm::ZERO, MIDDLE, width, HEIGHT * 2);
    let mut nets = wire::supply_nets(width);
    nets.push(RouteNet::new("A/lower", "A", Some(lower)));
    nets.push(RouteNet::new("A/upper", "A", Some(upper_half)));
    // Y in each half row, so band drain columns are fed from both ends
    nets.push(RouteNet::new("Y/lower", "Y", Some(lower)));
    nets.push(RouteNet::new("Y/upper", "Y", Some(upper_half)));
    let route = wire::wire(&mut layout, &nets)?;

    // pins
    let a_rect = layout
        .shapes
        .iter()
        .find(|s| s.layer == Layer::Li1 && s.net.as_deref() == Some("A"))
        .map(|s| s.rect)
        .ok_or("no li1 for A")?;
    let y_rect = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Li1 && s.net.as_deref() == Some("Y"))
        .find(|s| s.rect.y0 < MIDDLE && s.rect.y1 > MIDDLE)
        .map(|s| s.rect)
        .ok_or("no band drain for Y")?;
    let mut pins = vec![
        frame::signal_pin(&mut layout, "A", Direction::Input, a_rect, Some(lower)),
        frame::signal_pin(&mut layout, "Y", Direction::Output, y_rect, None),
    ];
    pins.extend(frame::supply_pins(&mut layout, true));
    layout.pins = pins;
    Ok(Built {
        layout,
        route,
        contacts: Contacts { across, wider },
        rounded,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    // 0.36 um of enclosures, and 0.38 um between the corners: 0.36 + 0.2946 at 0.60 um in y
    #[test]
    fn diagonal_gap_of_rectangular_implants() {
        assert_eq!(diagonal_gap(Nm(600)), Some(Nm(655)));
        assert_eq!(diagonal_gap(Nm(360)), Some(Nm(740)));
        assert_eq!(diagonal_gap(Nm(740)), None);
        assert_eq!(diagonal_gap(Nm(735)), Some(Nm(425)));
    }

    #[test]
    fn implant_gap_just_past_the_limit_is_refused_either_way() {
        let lvt = (Device::Nfet01v8Lvt, Rect::nm(2455, 385, 2605, 885));
        let at = (Device::Pfet01v8Hvt, Rect::nm(3260, 1485, 3410, 3955));
        let past = (Device::Pfet01v8Hvt, Rect::nm(3255, 1485, 3405, 3955));
        assert!(check_implant_gaps(&[lvt, at]).is_ok());
        assert!(check_implant_gaps(&[at, lvt]).is_ok());
        let err = check_implant_gaps(&[lvt, past]).unwrap_err();
        assert!(err.contains("0.650 um apart in x and 0.600 um in y"), "{err}");
        assert!(check_implant_gaps(&[past, lvt]).is_err());
    }

    // one column at each end, two between gates
    #[test]
    fn shared_contacts_take_two_columns() {
        let runs = [Run { device: Device::Nfet01v8, width: Nm(500), gates: 5 }];
        let placed = place_row(&runs, &[None], Across { supply: 2, y: 2 });
        assert_eq!(placed[0].across, vec![1, 2, 2, 2, 2, 1]);
        assert_eq!(placed[0].contacts, [460, 1150, 2070, 2990, 3910, 4600].map(Nm).to_vec());
        for (k, &gate) in placed[0].gates.iter().enumerate() {
            let left = placed[0].contacts[k] + symbolic::half_span(placed[0].across[k]);
            let right = placed[0].contacts[k + 1] - symbolic::half_span(placed[0].across[k + 1]);
            assert!(gate - Nm(75) - left >= rule::LICON_11, "gate {k}");
            assert!(right - gate - Nm(75) >= rule::LICON_11, "gate {k}");
        }
        let compact = place_row(&runs, &[None], COMPACT);
        assert_eq!(compact[0].across, vec![1; 6]);
        assert_eq!(compact[0].contacts.last(), Some(&Nm(2760)));
    }

    // sources are the even contacts
    #[test]
    fn shared_sources_take_three_columns_and_drains_one() {
        let runs = [Run { device: Device::Nfet01v8, width: Nm(500), gates: 5 }];
        let placed = place_row(&runs, &[None], Across { supply: 3, y: 1 });
        assert_eq!(placed[0].across, vec![1, 1, 3, 1, 3, 1]);
        assert_eq!(placed[0].contacts.last(), Some(&Nm(4600)));
        let flipped = place_row(&runs, &[None], Across { supply: 1, y: 3 });
        assert_eq!(flipped[0].across, vec![1, 3, 1, 3, 1, 1]);
    }

    // runs of two widths, a site apart
    #[test]
    fn runs_of_two_widths_end_in_single_columns() {
        let runs = [
            Run { device: Device::Nfet01v8, width: Nm(500), gates: 2 },
            Run { device: Device::Nfet01v8, width: Nm(420), gates: 2 },
        ];
        let placed = place_row(&runs, &[None, None], Across { supply: 2, y: 2 });
        assert_eq!(placed[0].across, vec![1, 2, 1]);
        assert_eq!(placed[1].across, vec![1, 2, 1]);
        assert_eq!(placed[1].contacts[0] - *placed[0].contacts.last().unwrap(), SITE_WIDTH);
    }

    fn finger(pulldown: Device, pullup: Device, width: i64) -> Finger {
        Finger {
            flavour: pulldown.to_string(),
            pulldown,
            pullup,
            half: Half::Lower,
            pulldown_widths: vec![Nm(width)],
            pullup_width: Nm(2000),
        }
    }

    #[test]
    fn pooled_pullup_that_overflows_is_refused() {
        let mut half = finger(Device::Nfet01v8, Device::Pfet01v8Hvt, 500);
        half.pullup_width = Nm(i64::MAX / 2 + 1);
        let err = band(&[half.clone(), half], &BTreeMap::new()).unwrap_err();
        assert_eq!(err, "band: the nfet_01v8 pull-up overflows");
    }

    // 0.235 to 0.885 um for nfet_01v8, and 0.37 to 0.885 um for nfet_01v8_lvt
    #[test]
    fn pulldown_strips_at_their_room_and_a_grid_step_past() {
        for (device, room) in [(Device::Nfet01v8, 650), (Device::Nfet01v8Lvt, 515)] {
            assert!(pulldown_runs(&[finger(device, Device::Pfet01v8Hvt, room)], Half::Lower).is_ok());
            let err = pulldown_runs(&[finger(device, Device::Pfet01v8Hvt, room + 5)], Half::Lower).unwrap_err();
            assert!(err.contains(&format!("exceeds its {} um strip", Nm(room))), "{err}");
        }
    }

    // lvtn.4b and the lvtn inset put a low-Vt gate 0.56 um or more from either side
    #[test]
    fn low_vt_gates_keep_the_lvtn_inset_from_both_sides() {
        let width = Nm(4600);
        let gate = |x0: i64, device: Device| (device, Rect::nm(x0, 1535, x0 + 350, 3905));
        assert!(low_vt_clear_of_sides(&[gate(560, Device::Pfet01v8Lvt)], width).is_ok());
        assert!(low_vt_clear_of_sides(&[gate(4600 - 560 - 350, Device::Pfet01v8Lvt)], width).is_ok());
        let err = low_vt_clear_of_sides(&[gate(555, Device::Pfet01v8Lvt)], width).unwrap_err();
        assert!(err.contains("lies 0.555 um from the left side"), "{err}");
        let err = low_vt_clear_of_sides(&[gate(4600 - 555 - 350, Device::Pfet01v8Lvt)], width).unwrap_err();
        assert!(err.contains("lies 0.555 um from the right side"), "{err}");
        assert!(low_vt_clear_of_sides(&[gate(555, Device::Pfet01v8Hvt)], width).is_ok());
    }

    #[test]
    fn contact_plan_names_the_wider_plans() {
        let drawn = Contacts { across: Across { supply: 3, y: 1 }, wider: Vec::new() };
        assert_eq!(drawn.to_string(), "pull-down sources and drains of 3 and 1 licon columns");
        let wider = [(Across { supply: 3, y: 1 }, 11), (Across { supply: 2, y: 1 }, 9)]
            .map(|(across, sites)| Wider { across, sites, compact: 8 })
            .to_vec();
        let compact = Contacts { across: COMPACT, wider };
        assert_eq!(
            compact.to_string(),
            "pull-down sources and drains of 1 and 1 licon columns (3 and 1 take 11 sites, 2 and 1 take 9 sites)"
        );
    }

    #[test]
    fn flavours_in_one_strip_keep_their_gap() {
        let runs = [
            Run { device: Device::Nfet01v8Lvt, width: Nm(500), gates: 3 },
            Run { device: Device::Nfet01v8, width: Nm(500), gates: 2 },
        ];
        let placed = place_row(&runs, &[None, None], COMPACT);
        let lvt_edge = placed[0].gates[2] + Nm(75);
        let std_edge = placed[1].gates[0] - Nm(75);
        assert!(std_edge - lvt_edge >= Nm(415), "{:?}", placed);
        assert_eq!(placed[0].contacts.last(), placed[1].contacts.first());
        for part in &placed {
            for x in &part.contacts {
                assert_eq!(x.0 % 230, 0);
            }
        }
    }
}
