# Layout source without a cell
package require mcml::slice
