//! TONMIR: analog layout primitives for SKY130, each written as GDS, LEF and SPICE.
//!
//! ```
//! use tonmir::{um, Dev, Pair};
//!
//! let drawn = Pair::new(Dev::Nfet01v8, um(2.0), um(1.0), 4, "ABBA")
//!     .with_dummies(1)
//!     .draw("pair_n")?;
//! assert_eq!(drawn.netlist.ports, ["DA", "DB", "GA", "GB", "S", "B"]);
//! # Ok::<(), tonmir::Error>(())
//! ```
//!
//! ```
//! use tonmir::{um, Dev, Mirror, Ratio};
//!
//! let drawn = Mirror::wide_swing(Dev::Nfet01v8, Ratio::new(&[1, 1, 1, 1, 1]), um(1.0))
//!     .with_dummies(1)?
//!     .draw("mir_ws")?;
//! assert_eq!(drawn.netlist.ports, ["iref", "ib", "out1", "out2", "out3", "out4", "VSS", "B"]);
//! # Ok::<(), tonmir::Error>(())
//! ```
//!
//! ```
//! use tonmir::{um, Dev, Pair, Ring, RingKind};
//!
//! let pair = Pair::new(Dev::Pfet01v8, um(2.0), um(1.0), 4, "ABBA").with_dummies(1).draw("pair_p")?;
//! let ring = Ring::new(RingKind::Ntap).around(&pair, "ring_p")?;
//! assert_eq!(ring.netlist.ports, pair.netlist.ports);
//! assert_eq!(ring.intent["rings"][0]["net"], "B");
//! # Ok::<(), tonmir::Error>(())
//! ```

pub mod blocks;
pub mod device;
pub mod error;
pub mod geom;
pub mod netlist;
pub mod prim;
pub mod read;
pub mod route;
pub mod tech;
pub mod units;
pub mod write;

pub use device::Dev;
pub use error::Error;
pub use prim::cap::CapArray;
pub use prim::mirror::{Kind, Mirror, Ratio};
pub use prim::pair::Pair;
pub use prim::res::ResArray;
pub use prim::ring::{Ring, RingKind};
pub use prim::transistor::Transistor;
pub use prim::Drawn;
pub use units::{um, Nm};
