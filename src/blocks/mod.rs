pub mod bias;
mod bias_layout;
