use std::fmt;

/// Everything a constructor or writer can refuse or fail on.
#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    /// A parameter outside its rule.
    Param {
        param: String,
        value: String,
        rule: String,
    },
    /// A row whose strips or straps would put two nets on one conductor.
    Join {
        position: usize,
        what: String,
        first: String,
        second: String,
    },
    /// A view that could not be written.
    Io(String),
}

impl Error {
    pub fn param(param: &str, value: impl fmt::Display, rule: impl Into<String>) -> Self {
        Error::Param {
            param: param.to_string(),
            value: value.to_string(),
            rule: rule.into(),
        }
    }

    /// Exit status of the command line for this error.
    pub fn exit_code(&self) -> i32 {
        match self {
            Error::Param { .. } | Error::Join { .. } => 2,
            Error::Io(_) => 1,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Param { param, value, rule } => {
                write!(f, "{param} = {value} refused: {rule}")
            }
            Error::Join {
                position,
                what,
                first,
                second,
            } => write!(
                f,
                "finger {position}: {what} would join nets {first} and {second}"
            ),
            Error::Io(text) => write!(f, "{text}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(err: std::io::Error) -> Self {
        Error::Io(err.to_string())
    }
}
