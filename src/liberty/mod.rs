pub mod parser;
pub mod reader;
pub mod table;
pub mod writer;

#[cfg(test)]
pub(crate) mod fixtures;

pub use parser::{Group, Value, parse, read_file};
pub use reader::{cells_from_library, compare_cells, read_back};
pub use writer::{library, write_group};
