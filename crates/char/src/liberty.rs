use std::fmt::Write;

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    /// Written in double quotes.
    Text(String),
    /// A number or a bare word, written as it is.
    Bare(String),
}

impl Value {
    pub fn text(&self) -> &str {
        match self {
            Value::Text(text) | Value::Bare(text) => text,
        }
    }

    fn write(&self, out: &mut String) {
        match self {
            Value::Text(text) => {
                let _ = write!(out, "\"{text}\"");
            }
            Value::Bare(text) => out.push_str(text),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Item {
    Simple(String, Value),
    Complex(String, Vec<Value>),
    Group(Group),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub name: Option<String>,
    pub items: Vec<Item>,
}

/// A number with six significant digits in plain decimals, as the kit writes its tables.
pub fn number(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return "0".into();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (5 - magnitude).clamp(0, 16) as usize;
    let text = format!("{value:.decimals$}");
    let text = if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    };
    if text == "-0" {
        "0".into()
    } else {
        text
    }
}

/// Numbers joined in one quoted list, as index and values rows are.
pub fn row(values: &[f64]) -> Value {
    Value::Text(values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", "))
}

impl Group {
    pub fn new(kind: &str, name: Option<&str>) -> Group {
        Group {
            kind: kind.to_string(),
            name: name.map(str::to_string),
            items: Vec::new(),
        }
    }

    pub fn text(&mut self, name: &str, value: &str) -> &mut Group {
        self.items.push(Item::Simple(name.into(), Value::Text(value.into())));
        self
    }

    pub fn bare(&mut self, name: &str, value: impl Into<String>) -> &mut Group {
        self.items.push(Item::Simple(name.into(), Value::Bare(value.into())));
        self
    }

    pub fn number(&mut self, name: &str, value: f64) -> &mut Group {
        self.bare(name, number(value))
    }

    pub fn complex(&mut self, name: &str, values: Vec<Value>) -> &mut Group {
        self.items.push(Item::Complex(name.into(), values));
        self
    }

    pub fn group(&mut self, group: Group) -> &mut Group {
        self.items.push(Item::Group(group));
        self
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn find(&self, kind: &str, name: &str) -> Option<&Group> {
        self.items.iter().find_map(|item| match item {
            Item::Group(group) if group.kind == kind && group.name.as_deref() == Some(name) => Some(group),
            _ => None,
        })
    }

    pub fn simple(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Simple(n, value) if n == name => Some(value),
            _ => None,
        })
    }

    pub fn complex_values(&self, name: &str) -> Option<&[Value]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex(n, values) if n == name => Some(values.as_slice()),
            _ => None,
        })
    }

    pub fn write(&self) -> String {
        let mut out = String::new();
        self.write_into(&mut out, 0);
        out
    }

    fn write_into(&self, out: &mut String, depth: usize) {
        let indent = "    ".repeat(depth);
        let _ = writeln!(
            out,
            "{indent}{} ({}) {{",
            self.kind,
            self.name.as_ref().map(|n| format!("\"{n}\"")).unwrap_or_default()
        );
        for item in &self.items {
            match item {
                Item::Simple(name, value) => {
                    let _ = write!(out, "{indent}    {name} : ");
                    value.write(out);
                    out.push_str(";\n");
                }
                Item::Complex(name, values) => {
                    let _ = write!(out, "{indent}    {name} (");
                    let continued = values.len() > 1 && name == "values";
                    for (i, value) in values.iter().enumerate() {
                        if i > 0 {
                            if continued {
                                let _ = write!(out, ", \\\n{indent}        ");
                            } else {
                                out.push_str(", ");
                            }
                        }
                        value.write(out);
                    }
                    out.push_str(");\n");
                }
                Item::Group(group) => group.write_into(out, depth + 1),
            }
        }
        let _ = writeln!(out, "{indent}}}");
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        match c {
            '\n' => {
                line += 1;
                i += 1;
            }
            c if c.is_whitespace() || c == '\\' => i += 1,
            '/' if chars.get(i + 1) == Some(&'*') => {
                let start = line;
                i += 2;
                loop {
                    match chars.get(i) {
                        None => return Err(format!("line {start}: the comment is not closed")),
                        Some('*') if chars.get(i + 1) == Some(&'/') => {
                            i += 2;
                            break;
                        }
                        Some('\n') => line += 1,
                        _ => {}
                    }
                    i += 1;
                }
            }
            '"' => {
                let start = line;
                let mut text = String::new();
                i += 1;
                loop {
                    match chars.get(i) {
                        None => return Err(format!("line {start}: the string is not closed")),
                        Some('"') => break,
                        Some('\\') if chars.get(i + 1) == Some(&'\n') => {
                            line += 1;
                            i += 1;
                        }
                        Some(&ch) => {
                            if ch == '\n' {
                                line += 1;
                            }
                            text.push(ch);
                        }
                    }
                    i += 1;
                }
                i += 1;
                found.push((Token::Text(text), start));
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                found.push((Token::Mark(c), line));
                i += 1;
            }
            _ => {
                let mut word = String::new();
                while let Some(&ch) = chars.get(i) {
                    if ch.is_whitespace() || "(){}:;,\"\\".contains(ch) {
                        break;
                    }
                    word.push(ch);
                    i += 1;
                }
                found.push((Token::Word(word), line));
            }
        }
    }
    Ok(found)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens
            .get(self.at)
            .or(self.tokens.last())
            .map(|t| t.1)
            .unwrap_or(0)
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.at).map(|t| t.0.clone());
        self.at += 1;
        token
    }

    fn expect(&mut self, mark: char) -> Result<(), String> {
        match self.next() {
            Some(Token::Mark(m)) if m == mark => Ok(()),
            other => Err(format!("line {}: expected {mark}, found {other:?}", self.line())),
        }
    }

    fn value(&mut self) -> Result<Value, String> {
        match self.next() {
            Some(Token::Word(word)) => Ok(Value::Bare(word)),
            Some(Token::Text(text)) => Ok(Value::Text(text)),
            other => Err(format!("line {}: expected a value, found {other:?}", self.line())),
        }
    }

    /// The items of a group up to its closing brace.
    fn items(&mut self, top: bool) -> Result<Vec<Item>, String> {
        let mut items = Vec::new();
        loop {
            let name = match self.next() {
                Some(Token::Mark('}')) if !top => return Ok(items),
                None if top => return Ok(items),
                Some(Token::Word(word)) => word,
                other => return Err(format!("line {}: expected a name, found {other:?}", self.line())),
            };
            match self.next() {
                Some(Token::Mark(':')) => {
                    let value = self.value()?;
                    self.expect(';')?;
                    items.push(Item::Simple(name, value));
                }
                Some(Token::Mark('(')) => {
                    let mut values = Vec::new();
                    loop {
                        match self.tokens.get(self.at).map(|t| &t.0) {
                            Some(Token::Mark(')')) => {
                                self.at += 1;
                                break;
                            }
                            Some(Token::Mark(',')) => self.at += 1,
                            _ => values.push(self.value()?),
                        }
                    }
                    match self.next() {
                        Some(Token::Mark(';')) => items.push(Item::Complex(name, values)),
                        Some(Token::Mark('{')) => {
                            if values.len() > 1 {
                                return Err(format!("line {}: group {name} has {} names", self.line(), values.len()));
                            }
                            let inner = self.items(false)?;
                            items.push(Item::Group(Group {
                                kind: name,
                                name: values.first().map(|v| v.text().to_string()),
                                items: inner,
                            }));
                        }
                        other => {
                            return Err(format!(
                                "line {}: expected ; or {{ after {name}(...), found {other:?}",
                                self.line()
                            ))
                        }
                    }
                }
                other => {
                    return Err(format!(
                        "line {}: expected : or ( after {name}, found {other:?}",
                        self.line()
                    ))
                }
            }
        }
    }
}

/// Reads a Liberty file into its one top group.
pub fn read(text: &str) -> Result<Group, String> {
    let mut parser = Parser {
        tokens: tokens(text)?,
        at: 0,
    };
    let items = parser.items(true)?;
    match <[Item; 1]>::try_from(items) {
        Ok([Item::Group(group)]) => Ok(group),
        _ => Err("a Liberty file holds one top group".into()),
    }
}

/// The numbers of a quoted list.
pub fn numbers(value: &Value) -> Result<Vec<f64>, String> {
    value
        .text()
        .split(',')
        .map(|word| word.trim().parse::<f64>().map_err(|_| format!("{word:?} is no number")))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_significant_digits() {
        assert_eq!(number(0.0236298123), "0.0236298");
        assert_eq!(number(-0.00012345678), "-0.000123457");
        assert_eq!(number(30.0288), "30.0288");
        assert_eq!(number(1.8), "1.8");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(123456789.0), "123456789");
        assert_eq!(number(1.0972e-3), "0.0010972");
        assert_eq!(number(0.0), "0");
    }

    #[test]
    fn a_written_group_reads_back() {
        let mut cell = Group::new("cell", Some("inv"));
        cell.number("area", 2.5).text("dont_use", "false");
        let mut table = Group::new("cell_rise", Some("delay"));
        table.complex("index_1", vec![row(&[0.01, 0.1])]);
        table.complex("values", vec![row(&[1.0, 2.0]), row(&[3.0, -4.5])]);
        let mut timing = Group::new("timing", None);
        timing.group(table);
        cell.group(timing);
        let mut library = Group::new("library", Some("lib"));
        library.complex(
            "capacitive_load_unit",
            vec![Value::Bare("1".into()), Value::Text("pf".into())],
        );
        library.group(cell);
        let text = library.write();
        assert!(text.contains("values (\"1, 2\", \\\n"), "{text}");
        assert_eq!(read(&text).unwrap(), library);
        let back = read(&text).unwrap();
        let values = back
            .find("cell", "inv")
            .unwrap()
            .groups("timing")
            .next()
            .unwrap()
            .groups("cell_rise")
            .next()
            .unwrap()
            .complex_values("values")
            .unwrap()
            .to_vec();
        assert_eq!(numbers(&values[1]).unwrap(), vec![3.0, -4.5]);
    }

    #[test]
    fn comments_are_skipped_and_garbled_text_fails() {
        let group = read("/* a\ncomment */ library (x) { a : 1 ; /* b */ }").unwrap();
        assert_eq!(group.simple("a"), Some(&Value::Bare("1".into())));
        for garbled in [
            "library (x) { a : 1 }",
            "library (x) { a 1 ; }",
            "library (x) {",
            "library (\"x) { }",
            "a : 1 ; b : 2 ;",
        ] {
            assert!(read(garbled).is_err(), "{garbled}");
        }
    }
}
