pub mod cache;
pub mod deck;
pub mod measure;
pub mod pool;
pub mod session;

pub use deck::{Circuit, Run, Template};
pub use pool::Simulator;
