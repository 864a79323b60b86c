use std::fmt::Write;
use std::path::Path;

use crate::cell::{CellSpec, Logic, SUPPLIES};
use crate::corner::Corner;
use crate::error::Cause;
use crate::grid::{Grid, CAPACITANCE_POINT, THRESHOLDS};
use crate::plan::{label, ArcRun, CapacitanceRun, Edge, Plan, State};

/// Every result line starts with this, and the last one is `char: end CELL CORNER`.
pub const PREFIX: &str = "char:";

/// Inputs hold their level until the ramp starts; the operating point before it is settled.
pub const START: f64 = 50e-12;

/// Each transient runs 1 ns past the end of its ramp and 10 ns more for each pF of load, so that the
/// output reaches 1 % or 99 % of the swing before it stops.
pub const SETTLE: f64 = 1e-9;
pub const SETTLE_PER_FARAD: f64 = 10e-9 / 1e-12;

/// The gmin of the leakage operating points. ngspice's default of 1e-12 S across every junction
/// adds tens of pW, more than an HVt cell leaks.
pub const LEAKAGE_GMIN: f64 = 1e-15;

pub struct Bench<'a> {
    pub cell: &'a CellSpec,
    pub corner: &'a Corner,
    pub grid: &'a Grid,
    pub models: &'a [String],
    pub netlist: &'a Path,
    /// The subcircuit's ports, in the netlist's order.
    pub ports: &'a [String],
}

/// A number as ngspice reads it and as the results echo it back.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    if (1e-3..1e6).contains(&value.abs()) {
        let text = format!("{value:.9}");
        return text.trim_end_matches('0').trim_end_matches('.').to_string();
    }
    let text = format!("{value:.9e}");
    let (mantissa, exponent) = text.split_once('e').expect("scientific notation");
    let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
    format!("{mantissa}e{exponent}")
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn level(high: bool, vdd: f64) -> String {
    if high {
        number(vdd)
    } else {
        "0".into()
    }
}

fn hold(out: &mut String, state: &[(String, bool)], vdd: f64) {
    for (pin, high) in state {
        let _ = writeln!(out, "alterparam from_{} = {}", node(pin), level(*high, vdd));
        let _ = writeln!(out, "alterparam to_{} = {}", node(pin), level(*high, vdd));
    }
}

fn ramp(out: &mut String, pin: &str, edge: Edge, vdd: f64) {
    let _ = writeln!(
        out,
        "alterparam from_{} = {}",
        node(pin),
        level(!edge.final_level(), vdd)
    );
    let _ = writeln!(out, "alterparam to_{} = {}", node(pin), level(edge.final_level(), vdd));
}

/// Sets stop, step and most for a slew and load given as ngspice words.
fn window(out: &mut String, slew: &str, load: &str) {
    let share = THRESHOLDS.slew_upper - THRESHOLDS.slew_lower;
    let _ = writeln!(out, "let ramp = {slew} / {}", number(share));
    let _ = writeln!(
        out,
        "let stop = {} + ramp + {} + {} * {load}",
        number(START),
        number(SETTLE),
        number(SETTLE_PER_FARAD)
    );
    let _ = writeln!(out, "let step = 1e-11 + ramp / 100");
    let _ = writeln!(out, "let most = 10 * step");
    let _ = writeln!(out, "tran $&step $&stop 0 $&most");
}

fn direction(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// The energy drawn from every supply held at vdd over the window.
fn energy(out: &mut String, bench: &Bench) {
    let mut terms = Vec::new();
    for (name, _, high) in SUPPLIES {
        if high && bench.cell.supplies().any(|p| p.name == name) {
            let _ = writeln!(
                out,
                "meas tran charge_{0} integ i(v_{0}) from={1} to=$&stop",
                node(name),
                number(START)
            );
            terms.push(format!("{} * charge_{}", number(bench.corner.vdd), node(name)));
        }
    }
    let _ = writeln!(out, "let energy = -({})", terms.join(" + "));
}

fn arc(out: &mut String, bench: &Bench, run: &ArcRun) {
    let Logic::Inverting(stages) = &bench.cell.logic else {
        return;
    };
    let stage = &stages[run.stage];
    let vdd = bench.corner.vdd;
    let (input, output) = (node(&stage.input), node(&stage.output));
    let out_edge = run.edge.opposite();
    let (first, second) = match out_edge {
        Edge::Rise => (THRESHOLDS.slew_lower, THRESHOLDS.slew_upper),
        Edge::Fall => (THRESHOLDS.slew_upper, THRESHOLDS.slew_lower),
    };
    let settled = match out_edge {
        Edge::Rise => 0.99,
        Edge::Fall => 0.01,
    };

    let _ = writeln!(out, "\n* {stage}, {} {}, {}", stage.input, run.edge, label(&run.side));
    hold(out, &run.side, vdd);
    ramp(out, &stage.input, run.edge, vdd);
    let slews: Vec<String> = bench.grid.slews_ns.iter().map(|s| number(s * 1e-9)).collect();
    let loads: Vec<String> = bench.grid.loads_pf.iter().map(|l| number(l * 1e-12)).collect();
    let _ = writeln!(out, "foreach slew {}", slews.join(" "));
    let _ = writeln!(out, "foreach load {}", loads.join(" "));
    let _ = writeln!(out, "alterparam slew = $slew");
    let _ = writeln!(out, "alterparam load = $load");
    let _ = writeln!(out, "reset");
    window(out, "$slew", "$load");
    let _ = writeln!(
        out,
        "meas tran delay trig v({input}) val={} {}=1 targ v({output}) val={} {}=1",
        number(THRESHOLDS.delay * vdd),
        direction(run.edge),
        number(THRESHOLDS.delay * vdd),
        direction(out_edge)
    );
    let _ = writeln!(
        out,
        "meas tran transition trig v({output}) val={first} {edge}=1 targ v({output}) val={second} {edge}=1",
        first = number(first * vdd),
        second = number(second * vdd),
        edge = direction(out_edge),
    );
    let _ = writeln!(
        out,
        "meas tran settled when v({output})={} {}=1",
        number(settled * vdd),
        direction(out_edge)
    );
    energy(out, bench);
    let _ = writeln!(
        out,
        "echo \"{PREFIX} arc stage={stage} side={} edge={} slew=$slew load=$load stop=$&stop delay=$&delay transition=$&transition settled=$&settled energy=$&energy\"",
        label(&run.side),
        run.edge
    );
    let _ = writeln!(out, "destroy all");
    let _ = writeln!(out, "end");
    let _ = writeln!(out, "end");
}

fn capacitance(out: &mut String, bench: &Bench, run: &CapacitanceRun) {
    let vdd = bench.corner.vdd;
    let (slew, load) = CAPACITANCE_POINT;
    let slew = number(bench.grid.slews_ns[slew] * 1e-9);
    let load = number(bench.grid.loads_pf[load] * 1e-12);
    let _ = writeln!(
        out,
        "\n* capacitance of {}, {}, {}",
        run.pin,
        run.edge,
        label(&run.side)
    );
    hold(out, &run.side, vdd);
    ramp(out, &run.pin, run.edge, vdd);
    let _ = writeln!(out, "alterparam slew = {slew}");
    let _ = writeln!(out, "alterparam load = {load}");
    let _ = writeln!(out, "reset");
    window(out, &slew, &load);
    let _ = writeln!(
        out,
        "meas tran charge integ i(v_{}) from={} to=$&stop",
        node(&run.pin),
        number(START)
    );
    let _ = writeln!(
        out,
        "echo \"{PREFIX} capacitance pin={} side={} edge={} stop=$&stop charge=$&charge\"",
        run.pin,
        label(&run.side),
        run.edge
    );
    let _ = writeln!(out, "destroy all");
}

fn leakage(out: &mut String, bench: &Bench, state: &State) {
    let vdd = bench.corner.vdd;
    let _ = writeln!(out, "\n* leakage, {}", label(state));
    hold(out, state, vdd);
    let _ = writeln!(out, "reset");
    let _ = writeln!(out, "option gmin={}", number(LEAKAGE_GMIN));
    let _ = writeln!(out, "op");
    let mut terms = Vec::new();
    for (name, _, high) in SUPPLIES {
        if high && bench.cell.supplies().any(|p| p.name == name) {
            terms.push(format!("{} * i(v_{})", number(vdd), node(name)));
        }
    }
    for (pin, high) in state {
        if *high {
            terms.push(format!("{} * i(v_{})", number(vdd), node(pin)));
        }
    }
    let _ = writeln!(out, "let power = -({})", terms.join(" + "));
    let outputs: Vec<String> = bench
        .cell
        .outputs()
        .iter()
        .map(|o| format!("{o}=$&v({})", node(o)))
        .collect();
    let _ = writeln!(
        out,
        "echo \"{PREFIX} leakage state={} power=$&power {}\"",
        label(state),
        outputs.join(" ")
    );
    let _ = writeln!(out, "destroy all");
}

/// The session's deck: models and netlist once, then every run of the plan through alterparam and
/// reset, leakage last because its operating points lower gmin.
pub fn deck(bench: &Bench, plan: &Plan) -> Result<String, Cause> {
    let cell = bench.cell;
    let corner = bench.corner;
    let vdd = corner.vdd;
    for port in bench.ports {
        if !cell.pins.iter().any(|p| p.name.eq_ignore_ascii_case(port)) {
            return Err(Cause::Invalid(format!("netlist port {port} is no pin of the LEF")));
        }
    }
    for pin in &cell.pins {
        if !bench.ports.iter().any(|p| p.eq_ignore_ascii_case(&pin.name)) {
            return Err(Cause::Invalid(format!(
                "LEF pin {} is no port of the netlist",
                pin.name
            )));
        }
    }

    let mut out = String::new();
    let _ = writeln!(
        out,
        "* envat lib: {} at {}, {} V, {} C",
        cell.name,
        corner.name,
        number(vdd),
        number(corner.temp)
    );
    for line in bench.models {
        let _ = writeln!(out, "{line}");
    }
    let _ = writeln!(out, ".include \"{}\"", bench.netlist.display());
    let _ = writeln!(out, ".temp {}", number(corner.temp));
    let _ = writeln!(out, ".param vdd={}", number(vdd));
    let _ = writeln!(
        out,
        ".param slew={} load={}",
        number(bench.grid.slews_ns[0] * 1e-9),
        number(bench.grid.loads_pf[0] * 1e-12)
    );
    let share = number(THRESHOLDS.slew_upper - THRESHOLDS.slew_lower);
    let inputs = cell.inputs();
    for pin in &inputs {
        let _ = writeln!(out, ".param from_{0}=0 to_{0}=0", node(pin));
    }
    let ports: Vec<String> = bench.ports.iter().map(|p| node(p)).collect();
    let _ = writeln!(out, "xdut {} {}", ports.join(" "), cell.name);
    for supply in cell.supplies() {
        let high = SUPPLIES.iter().any(|(name, _, high)| *name == supply.name && *high);
        let _ = writeln!(out, "v_{0} {0} 0 {1}", node(&supply.name), level(high, vdd));
    }
    for pin in &inputs {
        let n = node(pin);
        let _ = writeln!(
            out,
            "v_{n} {n} 0 pwl(0 {{from_{n}}} {start} {{from_{n}}} {{{start}+slew/{share}}} {{to_{n}}})",
            start = number(START)
        );
    }
    for output in cell.outputs() {
        let _ = writeln!(out, "c_{0} {0} 0 {{load}}", node(&output));
    }
    let _ = writeln!(
        out,
        ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol={}",
        number(vdd * 1e-9)
    );

    let _ = writeln!(out, "\n.control\nset num_threads=1");
    let _ = writeln!(out, "echo \"{PREFIX} begin {} {}\"", cell.name, corner.name);
    for run in &plan.arcs {
        arc(&mut out, bench, run);
    }
    for run in &plan.capacitance {
        capacitance(&mut out, bench, run);
    }
    for state in &plan.states {
        leakage(&mut out, bench, state);
    }
    let _ = writeln!(out, "\necho \"{PREFIX} end {} {}\"", cell.name, corner.name);
    let _ = writeln!(
        out,
        "\n* quit here, or batch mode runs the deck a second time after the closing line"
    );
    let _ = writeln!(out, "quit\n.endc\n.end");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_are_short_and_exact() {
        assert_eq!(number(1e-11), "1e-11");
        assert_eq!(number(0.12 * 1e-9), "1.2e-10");
        assert_eq!(number(1.8), "1.8");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(10e-9 / 1e-12), "10000");
        assert_eq!(number(0.6), "0.6");
        assert_eq!(number(-3.5e-14), "-3.5e-14");
        assert_eq!("1.2e-10".parse::<f64>().unwrap(), 1.2e-10);
    }
}
