use std::path::Path;

use crate::common::cases::CaseTable;
use crate::simulate::corner;
use crate::drivers::table_check::short;
use crate::simulate::decks::Edge;
use crate::network::NetworkKind;

pub const PATH: &str = "signoff/pending";

const STA_PREFIX: &str = "scope:sta:miss:";
const DRIVER_PREFIX: &str = "scope:driver:miss:";

// what a pending row covers
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Item {
    // a case in one SPEF
    Sta { kind: NetworkKind, case: String, corner: String },
    // far-end edge, short cell name
    Driver { cell: String, corner: String, edge: Edge },
}

impl Item {
    pub fn key(&self) -> String {
        match self {
            Item::Sta { kind, case, corner } => format!("{STA_PREFIX}{}:{case}:{corner}", kind.name()),
            Item::Driver { cell, corner, edge } => format!("{DRIVER_PREFIX}{cell}:{corner}:{}", edge.name()),
        }
    }

    pub fn corner(&self) -> &str {
        match self {
            Item::Sta { corner, .. } | Item::Driver { corner, .. } => corner,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Listed {
    pub item: Item,
    pub line: usize,
    pub reason: String,
}

// rows leaving out STA items
#[derive(Clone, Debug, Default, PartialEq)]
pub struct List {
    pub origin: String,
    pub rows: Vec<Listed>,
}

// first signed percentage (+14.6%)
fn measured(reason: &str) -> Option<f64> {
    reason.split_whitespace().find_map(|word| {
        let word = word.trim_end_matches([',', ';', ')', '.']).trim_start_matches('(');
        let number = word.strip_suffix('%')?;
        if !number.starts_with(['+', '-']) {
            return None;
        }
        number.parse::<f64>().ok().filter(|value| value.is_finite())
    })
}

fn item(key: &str, tables: &[&CaseTable]) -> Result<Option<Item>, String> {
    let (fields, expected) = if let Some(rest) = key.strip_prefix(STA_PREFIX) {
        (rest, "scope:sta:miss:KIND:CASE:CORNER with KIND reference or reduced")
    } else if let Some(rest) = key.strip_prefix(DRIVER_PREFIX) {
        (rest, "scope:driver:miss:CELL:CORNER:EDGE with EDGE rise or fall")
    } else if key.starts_with("scope:sta:miss") || key.starts_with("scope:driver:miss") {
        return Err(format!("expected {STA_PREFIX}... or {DRIVER_PREFIX}..."));
    } else {
        return Ok(None);
    };
    let parts: Vec<&str> = fields.split(':').collect();
    let [first, second, third] = parts[..] else {
        return Err(format!("expected {expected}"));
    };

    if key.starts_with(STA_PREFIX) {
        let kind = match first {
            "reference" => NetworkKind::Reference,
            "reduced" => NetworkKind::Reduced,
            _ => return Err(format!("kind {first}: expected {expected}")),
        };
        if !tables.iter().any(|table| table.cases.iter().any(|case| case.name == second)) {
            return Err(format!("case {second} is in no case table of the run"));
        }
        corner::corner(third)?;
        return Ok(Some(Item::Sta { kind, case: second.to_string(), corner: third.to_string() }));
    }
    if !tables.iter().any(|table| table.drivers.iter().any(|driver| short(&driver.cell) == first)) {
        return Err(format!("cell {first} is no driver of a case table of the run"));
    }
    corner::corner(second)?;
    let edge = match third {
        "rise" => Edge::Rise,
        "fall" => Edge::Fall,
        _ => return Err(format!("edge {third}: expected {expected}")),
    };
    Ok(Some(Item::Driver { cell: first.to_string(), corner: second.to_string(), edge }))
}

impl List {
    // A row of a case that the run does not hold is not applied.
    pub fn load(path: &Path, table: &CaseTable) -> Result<List, String> {
        let committed = crate::common::cases::load(Path::new(crate::CASE_TABLE))?;
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        List::parse(&text, &path.display().to_string(), &[&committed, table])
    }

    pub fn parse(text: &str, origin: &str, tables: &[&CaseTable]) -> Result<List, String> {
        let mut list = List { origin: origin.to_string(), rows: Vec::new() };
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let trimmed = line.trim();
            if trimmed.is_empty() || trimmed.starts_with('#') {
                continue;
            }
            let (key, reason) = trimmed.split_once(char::is_whitespace).unwrap_or((trimmed, ""));
            let at = |message: String| format!("{origin}:{number}: {key}: {message}");
            let Some(item) = item(key, tables).map_err(at)? else { continue };
            if measured(reason).is_none() {
                return Err(at("the reason gives no measured error as a signed percentage, such as +14.6%".into()));
            }
            if let Some(first) = list.rows.iter().find(|row| row.item == item) {
                return Err(at(format!("listed already on line {}", first.line)));
            }
            list.rows.push(Listed { item, line: number, reason: reason.trim().to_string() });
        }
        Ok(list)
    }

    pub fn at<'a>(&'a self, corner: &'a str) -> impl Iterator<Item = &'a Listed> + 'a {
        self.rows.iter().filter(move |row| row.item.corner() == corner)
    }

    pub fn case(&self, case: &str, kind: NetworkKind, corner: &str) -> Option<&Listed> {
        let item = Item::Sta { kind, case: case.to_string(), corner: corner.to_string() };
        self.rows.iter().find(|row| row.item == item)
    }

    // cell by its full name
    pub fn driver(&self, cell: &str, corner: &str, edge: Edge) -> Option<&Listed> {
        let item = Item::Driver { cell: short(cell).to_string(), corner: corner.to_string(), edge };
        self.rows.iter().find(|row| row.item == item)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> CaseTable {
        crate::common::cases::load(Path::new(crate::CASE_TABLE)).unwrap()
    }

    const LIST: &str = "scope:driver:a21oi_2                 sky130_fd_sc_hd__a21oi_2 does not drive any case yet
scope:driver:miss:inv_2:ff:rise      C-only extraction is off the kit's ff table: delay +25.1%, transition +40.1%

scope:sta:miss:reference:ladder_m1_strap_l2000:ss  OpenSTA +20.3% against ngspice (buf_8 fall)
scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff  OpenSTA -10.5% against ngspice
";

    #[test]
    fn listed_rows_are_read() {
        let list = List::parse(LIST, "pending", &[&table()]).unwrap();
        assert_eq!(list.rows.len(), 3);
        assert_eq!(list.rows[0].line, 2);
        assert_eq!(list.rows[0].item, Item::Driver { cell: "inv_2".into(), corner: "ff".into(), edge: Edge::Rise });
        assert_eq!(list.rows[1].item.key(), "scope:sta:miss:reference:ladder_m1_strap_l2000:ss");
        assert!(list.case("ladder_m1_strap_l2000", NetworkKind::Reference, "ss").is_some());
        assert!(list.case("ladder_m1_strap_l2000", NetworkKind::Reduced, "ss").is_none());
        assert!(list.case("ladder_m1_strap_l2000", NetworkKind::Reference, "tt").is_none());
        assert!(list.driver("sky130_fd_sc_hd__inv_2", "ff", Edge::Rise).is_some());
        assert!(list.driver("sky130_fd_sc_hd__inv_2", "ff", Edge::Fall).is_none());
        assert_eq!(list.at("ff").count(), 2);
        assert_eq!(measured("delay +25.1%, transition +40.1%"), Some(25.1));
        assert_eq!(measured("(-0.3%)"), Some(-0.3));
    }

    fn refused(row: &str) -> String {
        List::parse(&format!("scope:later:crosstalk_aware  not built\n{row}\n"), "signoff/pending", &[&table()]).unwrap_err()
    }

    #[test]
    fn garbled_row_fails_naming_file_and_line() {
        let error = refused("scope:sta:miss:ladder_m1_strap_l2000  OpenSTA misses it by +14.6%");
        assert!(error.starts_with("signoff/pending:2: scope:sta:miss:ladder_m1_strap_l2000: expected scope:sta:miss:KIND:CASE:CORNER"), "{error}");
        assert!(refused("scope:sta:miss:routes:ladder_m1_strap_l2000:tt  +1.0%").contains("kind routes"));
        assert!(refused("scope:sta:miss:reduced:ladder_m1_strap_l2000:nokit  +1.0%").contains("corner nokit"));
        assert!(refused("scope:sta:miss:reduced:absent_case:tt  +1.0%").contains("case absent_case is in no case table of the run"));
        assert!(refused("scope:driver:miss:inv_2:ff:up  +1.0%").contains("edge up"));
        assert!(refused("scope:driver:miss:inv_2:nokit:rise  +1.0%").contains("corner nokit"));
        assert!(refused("scope:driver:miss:nokit_inv:ff:rise  +1.0%").contains("cell nokit_inv is no driver of a case table"));
        assert!(refused("scope:driver:miss:inv_2:ff  +1.0%").contains("expected scope:driver:miss:CELL:CORNER:EDGE"));
        assert!(refused("scope:driver:miss:inv_2:ff:rise:extra  +1.0%").contains("expected"));
        assert!(refused("scope:sta:missed:reduced:ladder_m1_strap_l2000:tt  +1.0%").contains("expected scope:sta:miss:..."));
        assert!(refused("scope:driver:miss:inv_2:ff:rise").contains("no measured error"));
        assert!(refused("scope:driver:miss:inv_2:ff:rise  delay 25.1% off").contains("no measured error"));
        let twice = "scope:driver:miss:inv_2:ff:rise  +1.0%\nscope:driver:miss:inv_2:ff:rise  +2.0%";
        assert!(refused(twice).starts_with("signoff/pending:3: ") && refused(twice).contains("listed already on line 2"));
    }

    #[test]
    fn row_of_either_table_is_read() {
        let mut other = table();
        other.cases.retain(|case| case.name == "ladder_m1_l2000");
        other.cases[0].name = "nokit_sample".into();
        let rows = "scope:sta:miss:reduced:nokit_sample:tt  +12.0%\nscope:sta:miss:reference:ladder_m1_strap_l2000:tt  +14.6%\n";
        let list = List::parse(rows, "pending", &[&table(), &other]).unwrap();
        assert_eq!(list.rows.len(), 2);
        assert!(List::parse(rows, "pending", &[&table()]).unwrap_err().contains("case nokit_sample is in no case table"));
        // committed list, other table
        let list = List::load(Path::new(PATH), &other).unwrap();
        assert!(list.case("ladder_m1_strap_l2000", NetworkKind::Reference, "tt").is_some());
    }

    #[test]
    fn committed_list_is_read() {
        let list = List::load(Path::new(PATH), &table()).unwrap();
        assert!(list.rows.iter().any(|row| matches!(row.item, Item::Sta { .. })));
    }

    #[test]
    fn missing_list_fails() {
        assert!(List::load(Path::new("signoff/absent_pending"), &table()).unwrap_err().contains("signoff/absent_pending"));
    }
}
