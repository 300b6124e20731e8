pub mod reader;
pub mod table;
pub mod writer;

pub use reader::{Group, Value, parse, read_file};
pub use writer::{cells_from_library, compare_cells, library, merge, read_back, write_group};
