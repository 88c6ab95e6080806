# vigquotient

## 3. Results

<!-- results table: written by scripts/datasheet.py -->
| Row | Limit |
|---|---|
<!-- end of results table -->

## 4. Use

Text after the table stays as it is.
