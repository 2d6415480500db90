# Model: pad clock edge lost at the end of its table

**What failed.** A train run stopped at pad edge 1911: "no rising crossing of ck_level
within half a UI".
**Why.** The quiet clock period is tabulated from t_ck0 over one period, and every rising
crossing sits at phase 0, which is also the table's end. When a Newton step landed a hair
before a period boundary, the phase wrapped to the last point, where the response lookup
(zero outside its range) returned 0 V.
**Fix.** Periodic lookups wrap the index themselves and never leave the table
(`Response::periodic`, model/wave.hpp); the synthetic train run then completed.
