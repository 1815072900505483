# Layout targets of the drawn core
