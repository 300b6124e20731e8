pub mod cache;
pub mod deck;
pub mod measure;
pub mod pool;

pub use deck::{Deck, Template};
pub use pool::Simulator;
