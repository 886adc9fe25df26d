use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use tonmir::units::parse_length;
use tonmir::{CapArray, Dev, Error, Kind, Mirror, Pair, Ratio, ResArray, Ring, RingKind};

#[derive(Parser)]
#[command(name = "tonmir", version, about = "Analog layout primitives for SKY130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// A matched pair on one MOS row (ABAB or ABBA)
    Pair {
        /// Kit device, such as nfet_01v8 or pfet_01v8
        #[arg(long)]
        dev: String,
        /// Finger width in um
        #[arg(long, allow_negative_numbers = true)]
        w: f64,
        /// Gate length in um
        #[arg(long, allow_negative_numbers = true)]
        l: f64,
        /// Fingers of each device, a multiple of two
        #[arg(long)]
        fingers: usize,
        /// Unit order, one letter a unit of two fingers
        #[arg(long)]
        pattern: String,
        /// Dummy fingers at each row end
        #[arg(long, default_value_t = 1)]
        dummies: usize,
        /// Rows: 2 puts the pattern over its A/B swap, each row holding half the fingers
        #[arg(long, default_value_t = 1)]
        rows: usize,
        /// Output folder; its last part names the cell
        #[arg(long)]
        out: PathBuf,
    },
    /// A current mirror: simple, cascode or wide-swing cascode
    Mirror {
        /// simple, cascode or wide-swing
        #[arg(long)]
        kind: String,
        /// Kit device, such as nfet_01v8 or pfet_01v8
        #[arg(long)]
        dev: String,
        /// Reference and output ratios, such as 1:1:1:1:1
        #[arg(long)]
        ratio: String,
        /// Gate length in um
        #[arg(long, allow_negative_numbers = true)]
        l: f64,
        /// Finger width in um of the rail and cascode devices
        #[arg(long, allow_negative_numbers = true, default_value_t = 2.0)]
        w: f64,
        /// Dummy fingers at each row end
        #[arg(long, default_value_t = 1)]
        dummies: usize,
        /// Rows that the rail devices are split over, each with an equal share of every device
        #[arg(long, allow_negative_numbers = true, default_value_t = 1)]
        rail_rows: usize,
        /// Output folder; its last part names the cell
        #[arg(long)]
        out: PathBuf,
    },
    /// A res_xhigh_po array: equal segments in series with dummies at both ends
    Res {
        /// Kit device: res_xhigh_po
        #[arg(long)]
        dev: String,
        /// Squares of the series segments together
        #[arg(long, allow_negative_numbers = true)]
        squares: f64,
        /// Series segments
        #[arg(long)]
        segments: usize,
        /// Segment width in um, one of the kit's widths
        #[arg(long, allow_negative_numbers = true, default_value_t = 0.35)]
        w: f64,
        /// Dummy segments at each end
        #[arg(long, default_value_t = 2)]
        dummies: usize,
        /// Output folder; its last part names the cell
        #[arg(long)]
        out: PathBuf,
    },
    /// A guard ring around a cell that tonmir drew
    Ring {
        /// ptap (in the substrate) or ntap (in an n-well over the whole inner cell)
        #[arg(long)]
        kind: String,
        /// Folder of the inner cell, as tonmir wrote it
        #[arg(long)]
        around: PathBuf,
        /// The ring's net where it is not the inner cell's bulk (VSUB or VDD by default)
        #[arg(long)]
        net: Option<String>,
        /// Output folder; its last part names the cell
        #[arg(long)]
        out: PathBuf,
    },
    /// The bias block's netlist, from the sizing file
    Bias {
        /// Sizing file written by sizing/size_bias.py
        #[arg(long)]
        sizing: PathBuf,
        /// Output folder for bias.spice
        #[arg(long)]
        out: PathBuf,
    },
    /// A cap_mim_m3_1 array of equal square units
    Cap {
        /// Kit device: cap_mim_m3_1
        #[arg(long)]
        dev: String,
        /// Number of units
        #[arg(long)]
        units: usize,
        /// Side of a unit in um
        #[arg(long, allow_negative_numbers = true, default_value_t = 11.0)]
        unit: f64,
        /// Output folder; its last part names the cell
        #[arg(long)]
        out: PathBuf,
    },
}

fn cell_name(out: &Path) -> String {
    out.file_name()
        .map(|name| name.to_string_lossy().to_string())
        .unwrap_or_default()
}

fn run(cli: Cli) -> Result<(), Error> {
    match cli.command {
        Command::Pair { dev, w, l, fingers, pattern, dummies, rows, out } => {
            let dev: Dev = dev.parse()?;
            let pair = Pair::new(dev, parse_length("w", w)?, parse_length("l", l)?, fingers, &pattern)
                .with_dummies(dummies)
                .with_rows(rows);
            let drawn = pair.draw(&cell_name(&out))?;
            tonmir::write::write_views(&drawn, &out)
        }
        Command::Mirror { kind, dev, ratio, l, w, dummies, rail_rows, out } => {
            let kind: Kind = kind.parse()?;
            let dev: Dev = dev.parse()?;
            let ratio: Ratio = ratio.parse()?;
            let mirror = Mirror::new(kind, dev, ratio, parse_length("l", l)?)
                .with_w(parse_length("w", w)?)
                .with_rail_rows(rail_rows)
                .with_dummies(dummies)?;
            let drawn = mirror.draw(&cell_name(&out))?;
            tonmir::write::write_views(&drawn, &out)
        }
        Command::Res { dev, squares, segments, w, dummies, out } => {
            let dev: Dev = dev.parse()?;
            let array = ResArray::new(dev, squares, segments)
                .with_w(parse_length("w", w)?)
                .with_dummies(dummies);
            let drawn = array.draw(&cell_name(&out))?;
            tonmir::write::write_views(&drawn, &out)
        }
        Command::Ring { kind, around, net, out } => {
            let kind: RingKind = kind.parse()?;
            let inner = tonmir::read::read_views("around", &around)?;
            let mut ring = Ring::new(kind);
            if let Some(net) = net {
                ring = ring.with_net(&net);
            }
            let drawn = ring.around(&inner, &cell_name(&out))?;
            tonmir::write::write_views(&drawn, &out)
        }
        Command::Bias { sizing, out } => tonmir::blocks::bias::write(&sizing, &out),
        Command::Cap { dev, units, unit, out } => {
            let dev: Dev = dev.parse()?;
            let array = CapArray::new(dev, units).with_unit(parse_length("unit", unit)?);
            let drawn = array.draw(&cell_name(&out))?;
            tonmir::write::write_views(&drawn, &out)
        }
    }
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("tonmir: {err}");
            ExitCode::from(err.exit_code() as u8)
        }
    }
}
