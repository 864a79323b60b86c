use std::fmt;

use crate::cell::{CellSpec, Logic};

/// A level for every input of a cell, in the cell's input order.
pub type State = Vec<(String, bool)>;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn final_level(self) -> bool {
        self == Edge::Rise
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        })
    }
}

/// A transient of one input through the grid, the others held at `side`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ArcRun {
    pub stage: usize,
    pub side: State,
    pub edge: Edge,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapacitanceRun {
    pub pin: String,
    pub side: State,
    pub edge: Edge,
}

/// Every run of a session, which the deck writes and the results must answer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Plan {
    pub states: Vec<State>,
    pub capacitance: Vec<CapacitanceRun>,
    pub arcs: Vec<ArcRun>,
}

/// Every state of the inputs, the first input the most significant.
pub fn states(inputs: &[String]) -> Vec<State> {
    (0..1usize << inputs.len())
        .map(|code| {
            inputs
                .iter()
                .enumerate()
                .map(|(i, name)| (name.clone(), code >> (inputs.len() - 1 - i) & 1 == 1))
                .collect()
        })
        .collect()
}

pub fn without(inputs: &[String], pin: &str) -> Vec<String> {
    inputs.iter().filter(|i| *i != pin).cloned().collect()
}

/// `A0=1,A1=0`, or `none` for no input.
pub fn label(state: &[(String, bool)]) -> String {
    if state.is_empty() {
        return "none".into();
    }
    state
        .iter()
        .map(|(name, level)| format!("{name}={}", u8::from(*level)))
        .collect::<Vec<_>>()
        .join(",")
}

/// The Liberty `when` of a state: `!A0&A1`.
pub fn when(state: &[(String, bool)]) -> String {
    state
        .iter()
        .map(|(name, level)| if *level { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

impl Plan {
    pub fn of(cell: &CellSpec) -> Plan {
        let inputs = cell.inputs();
        let mut plan = Plan {
            states: states(&inputs),
            capacitance: Vec::new(),
            arcs: Vec::new(),
        };
        for pin in &inputs {
            for side in states(&without(&inputs, pin)) {
                for edge in [Edge::Rise, Edge::Fall] {
                    plan.capacitance.push(CapacitanceRun {
                        pin: pin.clone(),
                        side: side.clone(),
                        edge,
                    });
                }
            }
        }
        if let Logic::Inverting(stages) = &cell.logic {
            for (index, stage) in stages.iter().enumerate() {
                for side in states(&without(&inputs, &stage.input)) {
                    for edge in [Edge::Rise, Edge::Fall] {
                        plan.arcs.push(ArcRun {
                            stage: index,
                            side: side.clone(),
                            edge,
                        });
                    }
                }
            }
        }
        plan
    }
}

/// The state after `pin` has moved to the end of `edge` with the others at `side`.
pub fn after(inputs: &[String], pin: &str, side: &[(String, bool)], edge: Edge) -> State {
    inputs
        .iter()
        .map(|name| {
            let level = if name == pin {
                edge.final_level()
            } else {
                side.iter()
                    .find(|(n, _)| n == name)
                    .map(|(_, l)| *l)
                    .expect("the side state holds every other input")
            };
            (name.clone(), level)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn states_count_up_from_all_low() {
        let all = states(&names(&["A0", "A1"]));
        assert_eq!(
            all.iter().map(|s| label(s)).collect::<Vec<_>>(),
            ["A0=0,A1=0", "A0=0,A1=1", "A0=1,A1=0", "A0=1,A1=1"]
        );
        assert_eq!(when(&all[1]), "!A0&A1");
        assert_eq!(states(&[]), vec![Vec::new()]);
        assert_eq!(label(&[]), "none");
    }

    #[test]
    fn the_state_after_an_edge_keeps_the_side_inputs() {
        let inputs = names(&["A0", "A1"]);
        let side = vec![("A1".to_string(), true)];
        assert_eq!(label(&after(&inputs, "A0", &side, Edge::Fall)), "A0=0,A1=1");
        assert_eq!(label(&after(&inputs, "A0", &side, Edge::Rise)), "A0=1,A1=1");
    }
}
