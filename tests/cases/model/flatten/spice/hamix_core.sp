this file must never be read
